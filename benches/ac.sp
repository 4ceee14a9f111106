lowpass current gain, input impedance and supply current, differential current in, outputs held at 0.9 V

vsupply vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lowpass
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so
* the solver starts from the block's own levels. Where that start does not converge, the supplies are stepped up
* from zero instead of stepping gmin, because gmin stepping has led a mismatch sample to a sense node at 1.2 kV.
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0

* DIFFERENTIAL INPUT CURRENT
* Current sources only, so the block's own loop sets the input common mode. The zero-volt sources measure the
* current into each input.
isource_p 0 drive_p dc 0 ac 0.5
vsense_p drive_p inp 0
isource_n drive_n 0 dc 0 ac 0.5
vsense_n drive_n inn 0

* LOAD
vload_p outp 0 0.9
vload_n outn 0 0.9

.control
op
let idd_ua = -1e6 * i(vsupply)
echo "idd_ua = $&idd_ua"

ac dec 100 1k 100meg
let iin = i(vsense_p) - i(vsense_n)
let gain = db((i(vload_p) - i(vload_n)) / iin)
let zin = mag((v(inp) - v(inn)) / iin)

* CURVES
* The gain in dB and |Zin| in ohms at every point of the sweep, one file a run, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt gain zin

* GAIN AND IMPEDANCE
meas ac gain10k find gain at=10e3
meas ac gain100k find gain at=100e3
meas ac gain300k find gain at=300e3
meas ac gain10m find gain at=10e6
meas ac zin100k find zin at=100e3
let level = gain100k - 3
meas ac f3db when gain=$&level fall=1 from=100e3

let f3db_mhz = f3db / 1e6
let atten10m_db = gain100k - gain10m
let zin100k_kohm = zin100k / 1e3
echo "gain_db = $&gain10k"
echo "gain_db = $&gain100k"
echo "gain_db = $&gain300k"
echo "f3db_mhz = $&f3db_mhz"
echo "atten10m_db = $&atten10m_db"
echo "zin100k_kohm = $&zin100k_kohm"
.endc
.end
