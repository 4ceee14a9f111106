lowpass on its extracted netlist beside its Verilog-A model, ac at tt, 1.8 V and 27 C

* MODELS AND NETLISTS
* ngspice takes PDK_ROOT from the environment in the .lib line, and finds the relative paths of .include and
* pre_osdi from this file's folder, wherever it is started.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/lowpass.spice
.include ../lowpass_model.spice
.temp 27
.param vdd=1.8

* BLOCK
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so the
* solver starts from the block's own levels and steps the supplies, not gmin, where that start fails.
vsupply vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lowpass
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0
isource_p 0 drive_p dc 0 ac 0.5
vsense_p drive_p inp 0
isource_n drive_n 0 dc 0 ac 0.5
vsense_n drive_n inn 0
vload_p outp 0 0.9
vload_n outn 0 0.9

* MODEL
vsupply_model model_vdd 0 {vdd}
xmodel model_inp model_inn model_outp model_outn model_vdd 0 lowpass_model
isource_model_p 0 model_drive_p dc 0 ac 0.5
vsense_model_p model_drive_p model_inp 0
isource_model_n model_drive_n 0 dc 0 ac 0.5
vsense_model_n model_drive_n model_inn 0
vload_model_p model_outp 0 0.9
vload_model_n model_outn 0 0.9

.control
pre_osdi ../../../build/va/lowpass.osdi

* KIT INIT
* The kit's ngbehavior=hsa must be set before the deck is read, so it comes from the .spiceinit beside this deck.
* The deck stops rather than simulate without it.
if $?ngbehavior = 0
  echo "lowpass_ac.sp: ngbehavior is not set; ngspice has not read the .spiceinit beside this deck"
  quit 1
end
strcmp behavior "$ngbehavior" "hsa"
if $behavior ne 0
  echo "lowpass_ac.sp: ngbehavior is $ngbehavior, not the kit's hsa"
  quit 1
end

* SUPPLY CURRENT
op
let idd_ua = -1e6 * i(vsupply)
let model_idd_ua = -1e6 * i(vsupply_model)
echo "idd_ua = $&idd_ua"
echo "model_idd_ua = $&model_idd_ua"

* GAIN AND F3DB
ac dec 100 1k 100meg
let gain = db((i(vload_p) - i(vload_n)) / (i(vsense_p) - i(vsense_n)))
let model_gain = db((i(vload_model_p) - i(vload_model_n)) / (i(vsense_model_p) - i(vsense_model_n)))
meas ac gain100k find gain at=100e3
meas ac model_gain100k find model_gain at=100e3
let level = gain100k - 3
let model_level = model_gain100k - 3
meas ac f3db when gain=$&level fall=1 from=100e3
meas ac model_f3db when model_gain=$&model_level fall=1 from=100e3
let f3db_mhz = f3db / 1e6
let model_f3db_mhz = model_f3db / 1e6

echo "f3db_mhz = $&f3db_mhz"
echo "gain100k_db = $&gain100k"
echo "model_f3db_mhz = $&model_f3db_mhz"
echo "model_gain100k_db = $&model_gain100k"
.endc
.end
