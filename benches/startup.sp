lowpass start-up, vdd ramped from 0 V in 10 us and in 1 ms from all-zero initial conditions

.param ramp = 10u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut inp inn outp outn vdd 0 lowpass

* INPUTS
iinput_p 0 inp 0
iinput_n 0 inn 0

* LOAD
vload_p outp 0 0.9
vload_n outn 0 0.9

.control
* BAND AND HOLD
let low = 20u
let high = 50u
let hold = 20u

foreach ramp 10u 1m
  alterparam ramp = $ramp
  reset
  let stop = $ramp + hold
  let step = stop / 4000
  * uic skips the operating point, so every node but the held outputs starts at 0 V and the reference at zero
  * current.
  tran $&step $&stop 0 $&step uic

  * Each run makes its own plot, so nothing below outlives its run.
  let t1 = $ramp
  let t2 = t1 + hold
  let idd = -i(vsupply)
  let cm_input = (v(inp) + v(inn)) / 2
  let cm_y = (v(xdut.yp) + v(xdut.yn)) / 2
  let last = length(time) - 1
  let reached = time[last] ge t2 * (1 - 1e-9)

  * SUPPLY CURRENT AND COMMON MODES
  if reached
    let idd_ua = 1e6 * idd[last]
    let cmin_v = cm_input[last]
    let cmy_v = cm_y[last]

    * SETTLING
    * The band is fixed, so a current still outside it at the end reads the whole hold.
    let under = low - idd
    let over = idd - high
    let excess = under + (over - under) * (over gt under)
    let outside = (excess gt 0) * (time ge t1)
    let settle = 0
    if outside[last]
      let settle = 1e6 * hold
    else
      if vecmax(outside) > 0
        * Entry is where the excess over the band, interpolated from the last sample outside, reaches zero.
        let index = vector(length(time))
        let k = vecmax(outside * index)
        let entry = time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])
        let settle = 1e6 * (entry - t1)
      end
    end
  end

  echo "idd$ramp[1]_ua = $&idd_ua"
  echo "cmin$ramp[1]_v = $&cmin_v"
  echo "cmy$ramp[1]_v = $&cmy_v"
  echo "settle$ramp[1]_us = $&settle"
end
.endc
.end
