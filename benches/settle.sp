* settle: settling of a full-scale step in both directions
* ----------------------------------------------------------------------------
* settle.sp                        error 400 ns after the hold edge
* ----------------------------------------------------------------------------
* One warm-up sample at -1.6 V, then +1.6 V and -1.6 V differential, each held
* for 2.1 us so that the output 2 us after the hold edge serves as the final
* value. Every hold starts from the common mode, so each side steps 0.8 V.

.param code=32
.include harness.inc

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
let diff = v(outp) - v(outn)

* ---- rising and falling step ------------------------------------------------
meas tran rise_early find diff at=2.0005u
meas tran rise_final find diff at=3.6005u
meas tran fall_early find diff at=4.6005u
meas tran fall_final find diff at=6.2005u

let rise_mv = 1000*(rise_early - rise_final)
let fall_mv = 1000*(fall_early - fall_final)
let both = vector(2)
let both[0] = rise_mv
let both[1] = fall_mv
let error_mv = vecmax(abs(both))
print rise_final fall_final rise_mv fall_mv error_mv
.endc
.end
