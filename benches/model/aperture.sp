* model aperture: sampling instant against the clock edge
* ----------------------------------------------------------------------------
* aperture.sp                      held value of ramps through two hold edges
* ----------------------------------------------------------------------------
* The differential input ramps at 4 mV/ns through zero exactly at the 50 %
* point of the hold edges at 2600.5 ns (rising) and 3600.5 ns (falling), about
* the slope of the SFDR record's sine at its zero crossing. Each held sample
* is the input at the sampling instant, so their difference is twice the
* slope times the delay from the edge to that instant. The input jumps in the
* middle of the hold between the ramps, so the track phase sees it settled.

.param code=32
.include ../harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- ramps, half of the differential input ----------------------------------
Vhp  sigp cm  PWL(0 -0.3 2450.5n -0.3 2650.5n 0.1 2850.5n 0.1 2860.5n 0.3 3450.5n 0.3 3650.5n -0.1)
Vhn  cm  sign PWL(0 -0.3 2450.5n -0.3 2650.5n 0.1 2850.5n 0.1 2860.5n 0.3 3450.5n 0.3 3650.5n -0.1)

.control
set num_threads=1
save outp outn
tran 1n 4.05u 0 5n
write aperture.raw outp outn
.endc
.end
