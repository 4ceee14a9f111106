lowpass input-referred noise current, differential current in, outputs held at 0.9 V

vsupply vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lowpass
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so
* the solver starts from the block's own levels. Where that start does not converge, the supplies are stepped up
* from zero instead of stepping gmin, because gmin stepping has led a mismatch sample to a sense node at 1.2 kV.
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0

* DIFFERENTIAL INPUT CURRENT
* The noise analysis refers the noise to one independent source, so one drive voltage feeds two noiseless
* transconductances that push 0.5 A into inp and draw 0.5 A from inn per volt, as the two sources of the ac bench
* do. A volt of input-referred noise is then an ampere of differential input current.
vdrive drive 0 dc 0 ac 1
gdrive_p 0 inp drive 0 0.5
gdrive_n inn 0 drive 0 0.5

* LOAD
vload_p outp 0 0.9
vload_n outn 0 0.9

* DIFFERENTIAL OUTPUT CURRENT
* The noise analysis takes an output voltage, not a difference of currents, so a noiseless 1 ohm transresistance
* copies each output current, and the output is the voltage between the two copies.
hsense_p sense_p 0 vload_p 1
hsense_n sense_n 0 vload_n 1

.control
let points = 100
noise v(sense_p, sense_n) vdrive dec $&points 10k 1meg

* GAIN FLOOR
* ngspice refers the output noise through a gain of at least 1e-10, so where the block's gain falls near that
* floor the input noise is the floor's and not the block's. Such a sweep prints no figure.
let floored = vecmax(noise1.inoise_spectrum gt 1e9 * noise1.onoise_spectrum)

* INTEGRATED NOISE
* The trapezoid rule on the power density. ngspice's own inoise_total takes the gain as constant across each step
* and reads 0.3 % high on a white input-referred density at this grid.
let power = noise1.inoise_spectrum^2
let last = length(power) - 1
let before = last - 1
let strips = (power[1,$&last] + power[0,$&before]) * (noise1.frequency[1,$&last] - noise1.frequency[0,$&before]) / 2
let integral = mean(strips) * length(strips)
if floored = 0 & integral > 0 & integral < 1
  let in_noise_na = 1e9 * sqrt(integral)
end

* SPOT DENSITY
* 100 kHz lies one decade above the start, so its index is the number of points a decade.
let spot = noise1.frequency[$&points]
let density = noise1.inoise_spectrum[$&points]
if floored = 0 & abs(spot / 100e3 - 1) < 1e-9 & density > 0 & density < 1
  let in_density_pa = 1e12 * density
end

echo "in_noise_na = $&in_noise_na"
echo "in_density_pa = $&in_density_pa"
.endc
.end
