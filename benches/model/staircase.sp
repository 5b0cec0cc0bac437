* model staircase: held output over the full scale
* ----------------------------------------------------------------------------
* staircase.sp                     nine DC levels for gain, cubic and offset
* ----------------------------------------------------------------------------
* Two warm-up samples, then nine levels from -1.6 V to +1.6 V differential,
* one a clock period, moved 250 ns into each hold. Held sample k is read
* 400 ns after its hold edge, at 3.0005 us + k us.

.param code=32
.include ../harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- staircase, half of the differential input ------------------------------
Vhp  sigp cm  PWL(0 -0.8 2.8505u -0.8 2.8605u -0.6 3.8505u -0.6 3.8605u -0.4
+               4.8505u -0.4 4.8605u -0.2 5.8505u -0.2 5.8605u 0 6.8505u 0 6.8605u 0.2
+               7.8505u 0.2 7.8605u 0.4 8.8505u 0.4 8.8605u 0.6 9.8505u 0.6 9.8605u 0.8)
Vhn  cm  sign PWL(0 -0.8 2.8505u -0.8 2.8605u -0.6 3.8505u -0.6 3.8605u -0.4
+               4.8505u -0.4 4.8605u -0.2 5.8505u -0.2 5.8605u 0 6.8505u 0 6.8605u 0.2
+               7.8505u 0.2 7.8605u 0.4 8.8505u 0.4 8.8605u 0.6 9.8505u 0.6 9.8605u 0.8)

.control
set num_threads=1
save outp outn
tran 1n 11.05u 0 5n
write staircase.raw outp outn
.endc
.end
