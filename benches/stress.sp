* stress: largest terminal voltage of every device
* ----------------------------------------------------------------------------
* stress.sp                        clock start from rest, full-scale samples
* ----------------------------------------------------------------------------
* The supply is settled and the clock stopped low for 2 us, as when a
* microcontroller starts its clock after its supply. Then the input alternates
* between -1.6 V and +1.6 V differential, so each track starts with the bottom
* plates 1.6 V away from the new input. pd then rises in the middle of a track
* phase and of a hold phase, stays high for 1 us and falls, and the macro
* wakes up, with iref on throughout.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 2.1u 1n 1n 499n 1u)

* ---- alternating full-scale input ------------------------------------------
Vhp  sigp cm  PULSE(-0.8 0.8 2.8505u 10n 10n 990n 2u)
Vhn  cm  sign PULSE(-0.8 0.8 2.8505u 10n 10n 990n 2u)

* ---- power-down in track and in hold, iref left on --------------------------
.param pdhigh=8.35u pdlow=9.35u pdhigh2=12.85u pdlow2=13.85u

.control
set num_threads=1
tran 1n 16.85u
write stress.raw
listing e
.endc
.end
