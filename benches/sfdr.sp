* sfdr: spurious-free dynamic range of a coherent held record
* ----------------------------------------------------------------------------
* sfdr.sp                          64 held samples of a 29/64 MHz sine
* ----------------------------------------------------------------------------
* 3.0 Vpp differential at 29/64 MHz, sampled at 1 MS/s: 64 samples hold
* exactly 29 periods. Twelve samples run in first. vcmfb starts within
* about 3 mV of its settled level, which put the first held common mode
* 9.3 mV from its steady value in the single-ended record at slow_hot
* (signoff sim, extracted core), and the CMFB removes 0.27 of that error a
* period, which leaves about 0.3 mV at the last run-in sample. Before its
* spectrum is taken, each run-in sample's common mode is compared with that
* of its twin 64 samples later, which holds the same input.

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

* ---- ADC arrays -------------------------------------------------------------
* array=1 joins a 2 pF array to each output through 100 ohm from 5 ns to 450 ns
* after every hold edge, and never resets it: every join brings the previous
* sample plus arrayshift (previous_array.inc).
.param array=0 arrayshift=0
.if (array == 1)
Vjoin     joinc     0         PULSE(0 {array} 605.5n 0.1n 0.1n 444.9n 1u)
Rjoinp    outp      joinp     100
Rjoinn    outn      joinn     100
Sjoinp    joinp     arrp      joinc 0    swjoin
Sjoinn    joinn     arrn      joinc 0    swjoin
XCAP      arrp      0         cap_cmim w=36.44u l=36.44u
XCAN      arrn      0         cap_cmim w=36.44u l=36.44u
.include previous_array.inc
.model swjoin    sw vt=0.5  vh=0.1 ron=1  roff=1e12
.endif

.control
set num_threads=1
save outp outn sigp sign clk xdut.tp xdut.tn
tran 1n 76.05u 0 5n
write sfdr.raw outp outn clk xdut.tp xdut.tn

* ---- input common mode covered ----------------------------------------------
let common = (v(sigp) + v(sign))/2
let cm_in_min_v = vecmin(common)
let cm_in_max_v = vecmax(common)
print cm_in_min_v cm_in_max_v
.endc
.end
