* function: held-output error on a full-scale staircase
* ----------------------------------------------------------------------------
* function.sp                      held error over an 8-level staircase
* ----------------------------------------------------------------------------
* Each held output is read 400 ns after its hold edge and compared with the
* differential input level at that edge. single=1 runs the staircase on inp
* alone, with inn held at the common mode.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
.include staircase.inc

.control
set num_threads=1
save outp outn sigp sign
tran 1n 10.05u 0 5n
let diff = v(outp) - v(outn)
let input = v(sigp) - v(sign)

* ---- held samples against the level sampled at each hold edge ---------------
let error = vector(8)
let k = 0
while k < 8
  let at = 2.5905e-6 + k*1e-6
  meas tran level find input at=$&at
  let at = 3.0005e-6 + k*1e-6
  meas tran held find diff at=$&at
  let error[k] = held - level
  let k = k + 1
end
let held_error_mv = 1000*vecmax(abs(error))
let offset_mv = 1000*mean(error)

* ---- input common mode covered ----------------------------------------------
let common = (v(sigp) + v(sign))/2
let cm_in_min_v = vecmin(common)
let cm_in_max_v = vecmax(common)
print held_error_mv offset_mv cm_in_min_v cm_in_max_v
.endc
.end
