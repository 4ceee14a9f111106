* lowpass as its Verilog-A model, designs/lowpass/lowpass.va, which `make model` compiles to build/va/lowpass.osdi.
* ngspice loads the .osdi before it reads this file (an `osdi` line in .spiceinit, or [spice] osdi in signoff).
.model lowpass_va lowpass_va

.subckt lowpass_model inp inn outp outn vdd vss
nmodel inp inn outp outn vdd vss lowpass_va
.ends lowpass_model
