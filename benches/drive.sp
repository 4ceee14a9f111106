lowpass current gain, input impedance and supply current, driven by Norton sources and loaded by resistors

* DRIVING CONDITIONS
* Source resistance and capacitance of each input to ground, DC common-mode current into each input, load
* resistance of each output and the DC voltage that holds each output. The defaults give the ac bench.
.param rs = 1e12
.param cs = 0
.param icm = 0
.param rl = 0
.param vo = 0.9

vsupply vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lowpass
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so
* the solver starts from the block's own levels. Where that start does not converge, the supplies are stepped up
* from zero instead of stepping gmin, because gmin stepping has led a mismatch sample to a sense node at 1.2 kV.
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0

* NORTON SOURCES
* Each source resistance returns to ground through a 1 F capacitor, so it draws no DC current and the block's own
* loop still sets the input common mode, while at 1 kHz and above the capacitor is under 0.2 mOhm. The gain is
* taken over the Norton current, and Zin over the current that enters the block.
isource_p 0 norton_p dc 0 ac 0.5
vnorton_p norton_p drive_p 0
rsource_p drive_p couple_p {rs}
ccouple_p couple_p 0 1
csource_p drive_p 0 {cs}
vsense_p drive_p inp 0
isource_n norton_n 0 dc 0 ac 0.5
vnorton_n norton_n drive_n 0
rsource_n drive_n couple_n {rs}
ccouple_n couple_n 0 1
csource_n drive_n 0 {cs}
vsense_n drive_n inn 0

* COMMON-MODE CURRENT
icm_p 0 inp dc {icm}
icm_n 0 inn dc {icm}

* LOAD
* rl = 0 keeps the ac bench's ideal sources behind 1 mOhm.
rload_p outp hold_p {max(rl, 1e-3)}
vload_p hold_p 0 {vo}
rload_n outn hold_n {max(rl, 1e-3)}
vload_n hold_n 0 {vo}

.control
op
let idd_ua = -1e6 * i(vsupply)
let vin_cm_v = (v(inp) + v(inn)) / 2
echo "idd_ua = $&idd_ua"
echo "vin_cm_v = $&vin_cm_v"

ac dec 100 1k 100meg
let inorton = i(vnorton_p) - i(vnorton_n)
let iin = i(vsense_p) - i(vsense_n)
let gain = db((i(vload_p) - i(vload_n)) / inorton)
let zin = mag((v(inp) - v(inn)) / iin)
let yin = iin / (v(inp) - v(inn))
let gin = real(yin)
let bin = imag(yin)

* GAIN AND IMPEDANCE
meas ac gain10k find gain at=10e3
meas ac gain100k find gain at=100e3
meas ac gain300k find gain at=300e3
meas ac gain10m find gain at=10e6
meas ac zin100k find zin at=100e3

* HALF CIRCUIT
* The input admittance at 100 kHz and 1 MHz gives the half circuit's G, C and L for the formula of the drive study.
meas ac gin1m find gin at=1e6
meas ac bin100k find bin at=100e3
meas ac bin1m find bin at=1e6

let level = gain100k - 3
meas ac f3db when gain=$&level fall=1 from=100e3

let f3db_mhz = f3db / 1e6
let atten10m_db = gain100k - gain10m
let zin100k_kohm = zin100k / 1e3
let gin1m_us = 1e6 * gin1m
let bin100k_us = 1e6 * bin100k
let bin1m_us = 1e6 * bin1m
echo "gain_db = $&gain10k"
echo "gain_db = $&gain100k"
echo "gain_db = $&gain300k"
echo "f3db_mhz = $&f3db_mhz"
echo "atten10m_db = $&atten10m_db"
echo "zin100k_kohm = $&zin100k_kohm"
echo "gin1m_us = $&gin1m_us"
echo "bin100k_us = $&bin100k_us"
echo "bin1m_us = $&bin1m_us"
.endc
.end
