* model step: settling of a full-scale step
* ----------------------------------------------------------------------------
* step.sp                          one warm-up sample, then two 2 us holds
* ----------------------------------------------------------------------------
* The stimulus of the settle bench: -1.6 V, then +1.6 V and -1.6 V
* differential, each of the last two held for 2.1 us, so that the output 2 us
* after its hold edge serves as the final value.

.param code=32
.include ../harness.inc

* ---- clock with two stretched holds -----------------------------------------
Vclk clksrc 0 PWL(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0 1100n 0 1101n {vdd} 1600n {vdd} 1601n 0
+                 3700n 0 3701n {vdd} 4200n {vdd} 4201n 0)

* ---- input steps, changed inside the holds ----------------------------------
Vhp  sigp cm  PWL(0 -0.8 1000n -0.8 1010n 0.8 3650n 0.8 3660n -0.8)
Vhn  cm  sign PWL(0 -0.8 1000n -0.8 1010n 0.8 3650n 0.8 3660n -0.8)

.control
set num_threads=1
save outp outn
tran 1n 6.25u 0 5n
write step.raw outp outn
.endc
.end
