* stress_pd: largest terminal voltage through power-down entry in track
* ----------------------------------------------------------------------------
* stress_pd.sp                     pd rising in track, full-scale input
* ----------------------------------------------------------------------------
* The input alternates between -1.6 V and +1.6 V differential, and pd rises
* in the middle of the track phase that samples +1.6 V, with iref on, so
* each bootstrapped gate sits at its highest when the entry begins. The run
* ends 0.85 us later, with vddl and the bias lines at their off levels.

.param code=32
.include harness.inc
.param pdhigh=1.35u
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- alternating full-scale input ------------------------------------------
Vhp  sigp cm  PULSE(-0.8 0.8 0.6505u 10n 10n 990n 2u)
Vhn  cm  sign PULSE(-0.8 0.8 0.6505u 10n 10n 990n 2u)

.control
set num_threads=1
tran 1n 2.2u
write stress.raw
listing e
.endc
.end
