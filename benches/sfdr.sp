* sfdr: spurious-free dynamic range of a coherent held record
* ----------------------------------------------------------------------------
* sfdr.sp                          64 held samples of a 29/64 MHz sine
* ----------------------------------------------------------------------------
* 3.0 Vpp differential at 29/64 MHz, sampled at 1 MS/s: 64 samples hold
* exactly 29 periods. Sixteen samples run in first, because the CMFB removes
* 0.28 of a common-mode error a period and the first sample lies up to 55 mV
* below the steady common mode (vcmfb starts at vbn and settles 16 mV lower
* at tt). The record is checked for a settled output common mode before its
* spectrum is taken.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- input sine -------------------------------------------------------------
Vhp  sigp cm  SIN(0 0.75 453.125k)
Vhn  cm  sign SIN(0 0.75 453.125k)

.control
set num_threads=1
save outp outn
tran 1n 80.05u
write sfdr.raw outp outn
.endc
.end
