lowpass common-mode loops, a 0.5 uA common-mode current step into both inputs and then a 50 mV step of vdd

.param start_cmstep = 5u
.param start_vddstep = 25u
.csparam start_cmstep = {start_cmstep}
.csparam start_vddstep = {start_vddstep}

vsupply vdd 0 pwl(0 {vdd} {start_vddstep} {vdd} {start_vddstep + 10n} {vdd + 0.05})
xdut inp inn outp outn vdd 0 lowpass
* The sense resistors' behavioural body lets the operating point run off to kilovolts on the sense nodes, so
* the solver starts from the block's own levels. Where that start does not converge, the supplies are stepped up
* from zero instead of stepping gmin, because gmin stepping has led a mismatch sample to a sense node at 1.2 kV.
.nodeset v(inp)=0.9 v(inn)=0.9 v(xdut.yp)=0.9 v(xdut.yn)=0.9 v(xdut.sm1)=0.9 v(xdut.sm2)=0.9
.options gminsteps=0

* COMMON-MODE INPUT CURRENT
istep_p 0 inp pwl(0 0 {start_cmstep} 0 {start_cmstep + 10n} 0.5u)
istep_n 0 inn pwl(0 0 {start_cmstep} 0 {start_cmstep + 10n} 0.5u)

* LOAD
vload_p outp 0 0.9
vload_n outn 0 0.9

.control
tran 5n 45u 0 5n
let cm_input = (v(inp) + v(inn)) / 2
let cm_y = (v(xdut.yp) + v(xdut.yn)) / 2

* OVERSHOOT, SETTLING AND SHIFT
* The final value is the common mode 19.9 us after the step. A loop that still rings or creeps there leaves its
* band late in the span, so it reads a long settling time rather than a short one.
foreach step cmstep vddstep
  foreach loop input y
    let t1 = start_$step
    let t2 = t1 + 19.9u
    meas tran before find cm_$loop at=$&t1
    meas tran final find cm_$loop at=$&t2
    meas tran top max cm_$loop from=$&t1 to=$&t2
    meas tran bottom min cm_$loop from=$&t1 to=$&t2

    let shift = final - before
    let upper = before + shift * (shift gt 0)
    let lower = before + shift * (shift lt 0)
    let above = top - upper
    let below = lower - bottom
    let excess = above + (below - above) * (below gt above)
    * The sampled peak can lie a hair inside the interpolated final value, so only the positive part counts.
    let overshoot = 1e3 * (excess + abs(excess)) / 2

    let band = 1e-3 + (0.1 * abs(shift) - 1e-3) * (0.1 * abs(shift) gt 1e-3)
    let distance = abs(cm_$loop - final)
    let outside = (distance gt band) * (time ge t1) * (time le t2)
    let settle = 1e6 * (vecmax(outside * time) - t1 * vecmax(outside))
    if settle > 0
      meas tran last when distance=$&band cross=last from=$&t1 to=$&t2
      let settle = 1e6 * (last - t1)
    end

    let shift_mv = 1e3 * shift
    * The index ends the variable's name, so that an underscore can follow it.
    echo "$step[1]_$loop[1]_overshoot_mv = $&overshoot"
    echo "$step[1]_$loop[1]_settle_us = $&settle"
    echo "$step[1]_$loop[1]_shift_mv = $&shift_mv"

    * A measure that fails leaves the last pass's value, so nothing may outlive its pass.
    unlet before final top bottom shift upper lower above below excess overshoot band distance outside settle last shift_mv
  end
end
.endc
.end
