# xschem settings for lowpass_bench.sch: xschem's own devices library and the project's symbols/ folder, both
# found from this file's folder, so that they hold with an empty HOME and in a fresh clone of the project.
#   xschem -q -x -n -s -r --rcfile designs/lowpass/xschem/xschemrc -o OUTDIR designs/lowpass/xschem/lowpass_bench.sch
set kotprim_root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${kotprim_root}/symbols
