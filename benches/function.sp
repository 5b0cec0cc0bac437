* function: held-output error on a full-scale staircase
* ----------------------------------------------------------------------------
* function.sp                      held error over an 8-level staircase
* ----------------------------------------------------------------------------
* Two warm-up samples, then eight levels from -1.6 V to +1.6 V differential,
* one a clock period. The input moves 250 ns into each hold, far from the
* sampling edge, and each held output is read 400 ns after its hold edge.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- staircase, half of the differential input ------------------------------
Vhp  sigp cm  PWL(0 -0.8 2.8505u -0.8 2.8605u -0.5714286 3.8505u -0.5714286 3.8605u -0.3428571
+               4.8505u -0.3428571 4.8605u -0.1142857 5.8505u -0.1142857 5.8605u 0.1142857
+               6.8505u 0.1142857 6.8605u 0.3428571 7.8505u 0.3428571 7.8605u 0.5714286
+               8.8505u 0.5714286 8.8605u 0.8)
Vhn  cm  sign PWL(0 -0.8 2.8505u -0.8 2.8605u -0.5714286 3.8505u -0.5714286 3.8605u -0.3428571
+               4.8505u -0.3428571 4.8605u -0.1142857 5.8505u -0.1142857 5.8605u 0.1142857
+               6.8505u 0.1142857 6.8605u 0.3428571 7.8505u 0.3428571 7.8605u 0.5714286
+               8.8505u 0.5714286 8.8605u 0.8)

.control
set num_threads=1
save outp outn
tran 1n 10.05u
let diff = v(outp) - v(outn)

* ---- held samples -----------------------------------------------------------
let level = -1.6 + 3.2/7*vector(8)
let held  = vector(8)
let k = 0
while k < 8
  let at = 3.0005e-6 + k*1e-6
  meas tran sample find diff at=$&at
  let held[k] = sample
  let k = k + 1
end

let error = held - level
let held_error_mv = 1000*vecmax(abs(error))
let offset_mv = 1000*mean(error)
print held_error_mv offset_mv
.endc
.end
