* stress_pd: largest terminal voltage through power-down entry
* ----------------------------------------------------------------------------
* stress_pd.sp                     pd rising in track or hold, full-scale input
* ----------------------------------------------------------------------------
* The input alternates between -2*amp and +2*amp differential (+-1.6 V),
* and pd rises at pdhigh with iref on: 1.35 us is the middle of the track
* phase that samples +2*amp and 1.85 us the middle of its hold. polarity=-1
* swaps the two samples, and a code other than 32 steers trim units into the
* folding nodes. clockpulses=2 stops the clock low from 1.6 us, and
* irefpd=0 turns iref off with pd. The run ends 0.85 us after pd rises,
* with vddl and the bias lines at their off levels.

.param code=32 polarity=1 amp=0.8 clockpulses=0
.include harness.inc
.param pdhigh=1.35u
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u {clockpulses})

* ---- alternating full-scale input ------------------------------------------
Vhp  sigp cm  PULSE({-amp*polarity} {amp*polarity} 0.6505u 10n 10n 990n 2u)
Vhn  cm  sign PULSE({-amp*polarity} {amp*polarity} 0.6505u 10n 10n 990n 2u)

.csparam tstop={pdhigh+0.85u}

.control
set num_threads=1
tran 1n $&tstop
write stress.raw
listing e
.endc
.end
