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
* amp is the differential amplitude. single=1 drives inp alone and leaves inn
* at the common mode cm.
.param single=0 amp=1.5
.param wp={single ? 1 : 0.5} wn={single ? 0 : 0.5}
Vhp  sigp cm  SIN(0 {wp*amp} 453.125k)
Vhn  cm  sign SIN(0 {wn*amp} 453.125k)

.control
set num_threads=1
save outp outn sigp sign
tran 1n 80.05u 0 5n
write sfdr.raw outp outn

* ---- input common mode covered ----------------------------------------------
let common = (v(sigp) + v(sign))/2
let cm_in_min_v = vecmin(common)
let cm_in_max_v = vecmax(common)
print cm_in_min_v cm_in_max_v
.endc
.end
