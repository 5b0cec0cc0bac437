* sfdr_short: spurious-free dynamic range of a short coherent held record
* ----------------------------------------------------------------------------
* sfdr_short.sp                    16 held samples of a 7/16 MHz sine
* ----------------------------------------------------------------------------
* 3.0 Vpp differential at 7/16 MHz, sampled at 1 MS/s: 16 samples hold
* exactly 7 periods, and the first eight harmonics fall in distinct bins.
* Eight samples run in first, so that the output common mode has settled
* when the record starts at 9 us. The sign-off figure stays that of the
* 64-sample record, after its twelve-sample run-in.

.param code=32
.include ../benches/harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- input sine -------------------------------------------------------------
Vhp  sigp cm  SIN(0 0.75 437.5k)
Vhn  cm  sign SIN(0 0.75 437.5k)

.control
set num_threads=1
save outp outn
tran 1n 24.05u
write sfdr.raw outp outn

* ---- held common mode, first and last sample of the record -----------------
let cm = (v(outp) + v(outn))/2
meas tran cm_first find cm at=9.0005u
meas tran cm_last  find cm at=24.0005u
let cm_drift_mv = 1000*abs(cm_last - cm_first)
print cm_drift_mv
.endc
.end
