* stability: differential and common-mode phase margin in hold
* ----------------------------------------------------------------------------
* stability.sp                     hold loops broken by Tian's method
* ----------------------------------------------------------------------------
* A transient of six clock periods gives the voltages held on the capacitors.
* The operating point of the hold state is then built from them, checked
* against the transient, and each loop is probed twice (voltage and current).

.include loop.inc

.control
set num_threads=1
save outp outn tp tn vcmfb vddl xsampler.bp xsampler.bn xsampler.xswp.top xsampler.xswp.bot xsampler.xswp.gate

* ---- clocked state --------------------------------------------------------
tran 1n 6.05u 0 5n
let at = 6.0005e-6
meas tran outp_run  find v(outp)         at=$&at
meas tran outn_run  find v(outn)         at=$&at
meas tran tp_run    find v(tp)           at=$&at
meas tran tn_run    find v(tn)           at=$&at
meas tran fb_run    find v(vcmfb)        at=$&at
meas tran bp_run    find v(xsampler.bp)  at=$&at
meas tran bn_run    find v(xsampler.bn)  at=$&at
meas tran top_run   find v(xsampler.xswp.top)   at=$&at
meas tran bot_run   find v(xsampler.xswp.bot)   at=$&at
meas tran gate_run  find v(xsampler.xswp.gate)  at=$&at
meas tran vddl_run  find v(vddl)                at=$&at
let csp = tran1.bp_run - tran1.tp_run
let csn = tran1.bn_run - tran1.tn_run
let sensep = tran1.outp_run - tran1.fb_run
let sensen = tran1.outn_run - tran1.fb_run

* ---- hold operating point from the held charges ----------------------------
* Newton starts from the transient's voltages (the guesses of loop.inc).
let value = tran1.outp_run
alterparam guess_outp=$&value
let value = tran1.fb_run
alterparam guess_fb=$&value
let value = tran1.tp_run
alterparam guess_tp=$&value
let value = tran1.bp_run
alterparam guess_bp=$&value
let value = tran1.top_run
alterparam guess_top=$&value
let value = tran1.bot_run
alterparam guess_bot=$&value
let value = tran1.gate_run
alterparam guess_gate=$&value
let value = tran1.vddl_run
alterparam guess_vddl=$&value
alterparam clkhigh=0
alterparam initon=0
* The held paths are 100 Mohm. With 1 Gohm, the leakage of the outputs'
* power-down and wake-up switches at fast_hot, some 10 pA, set the outputs
* 11.6 mV from the transient; 100 Mohm puts the paths' pole near 6 kHz, far
* below the crossovers.
alterparam rheld=1e8
alterparam vcsp=$&csp
alterparam vcsn=$&csn
alterparam vsensep=$&sensep
alterparam vsensen=$&sensen
reset
op
let distance = vector(5)
let distance[0] = v(outp) - tran1.outp_run
let distance[1] = v(outn) - tran1.outn_run
let distance[2] = v(tp) - tran1.tp_run
let distance[3] = v(tn) - tran1.tn_run
let distance[4] = v(vcmfb) - tran1.fb_run
let op_error_mv = 1000*vecmax(abs(distance))
print op_error_mv
if op_error_mv > 10
  echo "Error: the hold operating point lies more than 10 mV from the transient"
end

* ---- differential loop ------------------------------------------------------
alterparam vdm=1
reset
ac dec 40 1k 10G
let returned = -(v(ap) - v(an))/(v(outp) - v(outn))
alterparam vdm=0
alterparam idm=1
reset
ac dec 40 1k 10G
let into = (i(vprobep) - i(vproben))/2
let current_ratio = into/(1 - into)
let voltage_ratio = ac1.returned
let loop_dm = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_dm = abs(loop_dm)
let phase_dm = 180/pi*cph(loop_dm)
meas ac dc_gain_dm find gain_dm at=1e3
meas ac unity_dm when gain_dm=1 fall=1
meas ac phase_unity_dm find phase_dm at=unity_dm
let gain_dm_db = 20*log10(dc_gain_dm)
let pm_dm_deg = 180 + phase_unity_dm
print gain_dm_db unity_dm pm_dm_deg

* ---- common-mode loop -------------------------------------------------------
alterparam idm=0
alterparam vcm=1
reset
ac dec 40 1k 10G
let returned = -(v(ap) + v(an))/(v(outp) + v(outn))
alterparam vcm=0
alterparam icm=1
reset
ac dec 40 1k 10G
let into = (i(vprobep) + i(vproben))/2
let current_ratio = into/(1 - into)
let voltage_ratio = ac3.returned
let loop_cm = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_cm = abs(loop_cm)
let phase_cm = 180/pi*cph(loop_cm)
meas ac dc_gain_cm find gain_cm at=1e3
meas ac unity_cm when gain_cm=1 fall=1
meas ac phase_unity_cm find phase_cm at=unity_cm
let gain_cm_db = 20*log10(dc_gain_cm)
let pm_cm_deg = 180 + phase_unity_cm
print gain_cm_db unity_cm pm_cm_deg

.endc
.end
