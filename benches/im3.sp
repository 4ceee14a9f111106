lowpass two-tone intermodulation, 300 kHz and 400 kHz of differential current in, outputs held at 0.9 V

* Differential amplitude of each tone. At 0.5 uA the products stand about 80 dB above what a single tone leaves in
* their bins, and at half the level they fall by 18.2 dB.
.param tone = 0.5u
.csparam tone = {tone}

vsupply vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lowpass
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so
* the solver starts from the block's own levels. Where that start does not converge, the supplies are stepped up
* from zero instead of stepping gmin, because gmin stepping has led a mismatch sample to a sense node at 1.2 kV.
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0

* TWO TONES
* Each side carries half of each tone, so the differential input is the tone's full amplitude.
ilow_p 0 drive_p sin(0 {tone / 2} 300k)
ihigh_p 0 drive_p sin(0 {tone / 2} 400k)
vsense_p drive_p inp 0
ilow_n drive_n 0 sin(0 {tone / 2} 300k)
ihigh_n drive_n 0 sin(0 {tone / 2} 400k)
vsense_n drive_n inn 0

* LOAD
vload_p outp 0 0.9
vload_n outn 0 0.9

.control
* Every tone and product lies on the 100 kHz grid, so one 10 us period after 5 us of settling holds whole
* periods of each. Against a 2 ns step, the 5 ns step moves the products by 0.02 %.
tran 5n 15u 0 5n
let iout = i(vload_p) - i(vload_n)

* FOURIER COMPONENTS
* The products with the bin's cosine and sine, integrated over whole periods, give the bin's amplitude without
* leakage from the other bins.
foreach k 2 3 4 5
  let inphase = iout * cos(2 * pi * $k * 100e3 * time)
  let quadrature = iout * sin(2 * pi * $k * 100e3 * time)
  meas tran cosine integ inphase from=5u to=15u
  meas tran sine integ quadrature from=5u to=15u
  let bin$k = 2 / 10u * sqrt(cosine^2 + sine^2)
  unlet inphase quadrature cosine sine
end

* INTERCEPT
* The smaller fundamental and the larger product, so the figure is the lower of the two intercepts.
let fund = bin3 + (bin4 - bin3) * (bin4 lt bin3)
let im3 = bin2 + (bin5 - bin2) * (bin5 gt bin2)
* An output without current leaves every name without a number.
if (fund > 0) & (im3 > 0)
  let iip3_ua = 1e6 * tone * sqrt(fund / im3)
  let fund_ua = 1e6 * fund
  let im3_ua = 1e6 * im3
end
echo "iip3_ua = $&iip3_ua"
echo "fund_ua = $&fund_ua"
echo "im3_ua = $&im3_ua"
.endc
.end
