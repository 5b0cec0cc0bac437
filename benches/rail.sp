* rail: switching rail drop with the clock stopped and running
* ----------------------------------------------------------------------------
* rail.sp                          vdd - vddl at rest and at 1 MS/s
* ----------------------------------------------------------------------------
* The clock stays low for 3 us, as before a microcontroller starts it, and
* then runs five periods with full-scale samples alternating in sign.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 3.1u 1n 1n 499n 1u)
Vhp  sigp cm  PULSE(-0.8 0.8 3.8505u 10n 10n 990n 2u)
Vhn  cm  sign PULSE(-0.8 0.8 3.8505u 10n 10n 990n 2u)

.control
set num_threads=1
save vdd xdut.vddl
tran 1n 8.1u
let drop = v(vdd) - v(xdut.vddl)
meas tran drop_rest_v avg drop from=2u to=3u
meas tran drop_min_v min drop from=1u to=8.1u
meas tran drop_max_v max drop from=1u to=8.1u
.endc
.end
