* trim_step: held-output offset against trim code
* ----------------------------------------------------------------------------
* trim_step.sp                     trim step and span with shorted input
* ----------------------------------------------------------------------------
* One run a code, each three clock periods from the settled start, read 400 ns
* after the third hold edge as the trim bench does. The step comes from codes
* 16 and 48, which share no active unit, and the span from codes 0 and 63.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- shorted input ----------------------------------------------------------
Vhp  sigp cm  0
Vhn  cm  sign 0

.control
set num_threads=1
save outp outn

foreach code 0 16 48 63
  alterparam code=$code
  reset
  tran 1n 3.05u 0 5n
  let diff = v(outp) - v(outn)
  meas tran held find diff at=3.0005u
  let held_mv = 1000*held
  set held$code = "$&held_mv"
end

let step_mv = ($held48 - $held16)/32
let span_mv = $held63 - $held0
let offset_low_mv = $held0
let offset_high_mv = $held63
print step_mv span_mv offset_low_mv offset_high_mv
.endc
.end
