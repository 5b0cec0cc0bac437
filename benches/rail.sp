* rail: switching rail drop with the clock stopped and running
* ----------------------------------------------------------------------------
* rail.sp                          vdd - vddl at rest and at 1 MS/s
* ----------------------------------------------------------------------------
* The clock stays low for 3 us, as before a microcontroller starts it, and
* then runs five periods with full-scale samples alternating in sign.
*
* ring_mv is the largest excursion of vddl, either way, from its settled
* level after any of the ten clock edges. The settled level is vddl 5 ns
* before the edge, and the excursion is taken from the edge to 5 ns before
* the next one. ripple_mv is the peak-to-peak vddl over the last four
* periods.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 3.1u 1n 1n 499n 1u)
Vhp  sigp cm  PULSE(-0.8 0.8 3.8505u 10n 10n 990n 2u)
Vhn  cm  sign PULSE(-0.8 0.8 3.8505u 10n 10n 990n 2u)

.control
set num_threads=1
save vdd xdut.vddl
tran 1n 8.1u 0 5n
let drop = v(vdd) - v(xdut.vddl)
let missing = 0

* ---- drop -------------------------------------------------------------------
let drop_rest_v = -1e3
meas tran drop_rest_v avg drop from=2u to=3u
let drop_min_v = -1e3
meas tran drop_min_v min drop from=1u to=8.1u
let drop_max_v = -1e3
meas tran drop_max_v max drop from=1u to=8.1u
if drop_rest_v < -100
  let missing = missing + 1
end
if drop_min_v < -100
  let missing = missing + 1
end
if drop_max_v < -100
  let missing = missing + 1
end

* ---- ringing after each clock edge ------------------------------------------
let excursion = vector(10)
let k = 0
while k < 10
  let edge = 3.1e-6 + k*0.5e-6
  let before = edge - 5e-9
  let after = edge + 495e-9
  let settled = -1
  meas tran settled find v(xdut.vddl) at=$&before
  let low = -1
  meas tran low min v(xdut.vddl) from=$&edge to=$&after
  let high = -1
  meas tran high max v(xdut.vddl) from=$&edge to=$&after
  if settled < 0
    let missing = missing + 1
  end
  if low < 0
    let missing = missing + 1
  end
  if high < 0
    let missing = missing + 1
  end
  let excursion[k] = settled - low
  if high - settled > excursion[k]
    let excursion[k] = high - settled
  end
  let k = k + 1
end

* ---- ripple while running ---------------------------------------------------
let lowest = -1
meas tran lowest min v(xdut.vddl) from=4.1u to=8.1u
let highest = -1
meas tran highest max v(xdut.vddl) from=4.1u to=8.1u
if lowest < 0
  let missing = missing + 1
end
if highest < 0
  let missing = missing + 1
end

if missing > 0
  echo "Error: $&missing measures of vddl failed"
  quit 1
end
let ring_mv = 1000*vecmax(excursion)
let ripple_mv = 1000*(highest - lowest)
print drop_rest_v drop_min_v drop_max_v ring_mv ripple_mv
.endc
.end
