lowpass beside its Verilog-A model, the ac bench's sources on each, at the model's corner

* BLOCK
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
* lowpass_model comes from designs/lowpass/lowpass_model.spice, which the configuration includes.
vsupply_model model_vdd 0 {vdd}
xmodel model_inp model_inn model_outp model_outn model_vdd 0 lowpass_model
isource_model_p 0 model_drive_p dc 0 ac 0.5
vsense_model_p model_drive_p model_inp 0
isource_model_n model_drive_n 0 dc 0 ac 0.5
vsense_model_n model_drive_n model_inn 0
vload_model_p model_outp 0 0.9
vload_model_n model_outn 0 0.9

.control
op
let supply_ratio = i(vsupply_model) / i(vsupply)
echo "supply_ratio = $&supply_ratio"

ac dec 100 1k 100meg
let iin = i(vsense_p) - i(vsense_n)
let gain = db((i(vload_p) - i(vload_n)) / iin)
let zin = (v(inp) - v(inn)) / iin
let zin_phase = 180 / pi * ph(zin)
let model_iin = i(vsense_model_p) - i(vsense_model_n)
let model_gain = db((i(vload_model_p) - i(vload_model_n)) / model_iin)
let model_zin = (v(model_inp) - v(model_inn)) / model_iin
let model_zin_phase = 180 / pi * ph(model_zin)

* GAIN, F3DB AND ZIN OF EACH
meas ac gain10k find gain at=10e3
meas ac gain100k find gain at=100e3
meas ac gain300k find gain at=300e3
meas ac model_gain10k find model_gain at=10e3
meas ac model_gain100k find model_gain at=100e3
meas ac model_gain300k find model_gain at=300e3
let level = gain100k - 3
let model_level = model_gain100k - 3
meas ac f3db when gain=$&level fall=1 from=100e3
meas ac model_f3db when model_gain=$&model_level fall=1 from=100e3
let zin_mag = mag(zin)
let model_zin_mag = mag(model_zin)
meas ac zin10k find zin_mag at=10e3
meas ac zin100k find zin_mag at=100e3
meas ac zin1m find zin_mag at=1e6
meas ac model_zin10k find model_zin_mag at=10e3
meas ac model_zin100k find model_zin_mag at=100e3
meas ac model_zin1m find model_zin_mag at=1e6

* PHASE OF THE GAIN
* The gains in dB do not see a sign, so the phase of the model's gain over the block's is measured as well.
let gain_over = ((i(vload_model_p) - i(vload_model_n)) / model_iin) / ((i(vload_p) - i(vload_n)) / iin)
let phase_over = 180 / pi * ph(gain_over)
meas ac phase10k find phase_over at=10e3
meas ac phase300k find phase_over at=300e3
meas ac phase1m find phase_over at=1e6

* RESONANCE OF ZIN
* Zin is inductive below the resonance and capacitive above it, so its phase falls through zero there.
meas ac resonance when zin_phase=0 fall=1 from=100e3
meas ac model_resonance when model_zin_phase=0 fall=1 from=100e3

* MODEL OVER BLOCK
let f3db_ratio = model_f3db / f3db
let gain10k_ratio = 10 ^ ((model_gain10k - gain10k) / 20)
let gain100k_ratio = 10 ^ ((model_gain100k - gain100k) / 20)
let gain300k_ratio = 10 ^ ((model_gain300k - gain300k) / 20)
let zin10k_ratio = model_zin10k / zin10k
let zin100k_ratio = model_zin100k / zin100k
let zin1m_ratio = model_zin1m / zin1m
let resonance_ratio = model_resonance / resonance
echo "f3db_ratio = $&f3db_ratio"
echo "gain_ratio = $&gain10k_ratio"
echo "gain_ratio = $&gain100k_ratio"
echo "gain_ratio = $&gain300k_ratio"
echo "zin_ratio = $&zin10k_ratio"
echo "zin_ratio = $&zin100k_ratio"
echo "zin_ratio = $&zin1m_ratio"
echo "phase_deg = $&phase10k"
echo "phase_deg = $&phase300k"
echo "phase_deg = $&phase1m"
echo "resonance_ratio = $&resonance_ratio"
.endc
.end
