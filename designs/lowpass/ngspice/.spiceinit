* The kit's own init (libs.tech/ngspice/spinit)
set ngbehavior=hsa
set ng_nomodcheck

* signoff's init of the project's runs
set num_threads=1
unset ng_nomodcheck
set norefvalue
set numdgt=10
