* noise: held-output noise, track plus hold
* ----------------------------------------------------------------------------
* noise.sp                         track and hold noise from two .noise runs
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the figure is an estimate: the noise across the sampling
* capacitors in track, which is frozen at the hold edge and appears at the
* output, plus the output noise of the hold loop, each integrated from
* 1 kHz to 10 GHz and added as root sum square.

.include loop.inc

* ---- charge across the sampling capacitors, differential ------------------
Etrackp trackp 0       xsampler.bp tp  1
Etrack  track  trackp  xsampler.bn tn  -1

* ---- reference input of the .noise runs ------------------------------------
* .noise refuses an input source with no AC value. Only the output noise is
* used, so the reference source drives a noiseless dummy load.
Vnoisein noisein  0        dc 0 ac 1
Rnoisein noisein  0        1G noisy=0

* ---- DC paths of the bootstrap capacitors in track -------------------------
* The switch gate leaks several nA at 125 C, which no 1 Gohm path can supply,
* so these paths are 1 Mohm. Like the capacitor they replace, each holds the
* gate at a fixed step above the bottom plate, and neither makes noise.
.param rboot=1e15

Rheldbp  xsampler.xswp.top  heldbp  {rboot} noisy=0
Vheldbp  heldbp   xsampler.xswp.bot  {vbootp}
Rheldbn  xsampler.xswn.top  heldbn  {rboot} noisy=0
Vheldbn  heldbn   xsampler.xswn.bot  {vbootn}

.control
set num_threads=1
save outp outn tp tn vcmfb vdd vddl xsampler.xswp.gate xsampler.xswn.gate xsampler.bp xsampler.bn xsampler.xswp.top xsampler.xswp.bot xsampler.xswn.top xsampler.xswn.bot
echo "noise: an estimate from .noise, since ngspice has no periodic noise analysis"

* ---- clocked state in track and in hold -------------------------------------
tran 1n 6.05u 0 5n
let track_at = 5.55e-6
let hold_at = 6.0005e-6
meas tran supply    find v(vdd)                at=$&track_at
meas tran outp_trk  find v(outp)               at=$&track_at
meas tran outn_trk  find v(outn)               at=$&track_at
meas tran tp_trk    find v(tp)                 at=$&track_at
meas tran tn_trk    find v(tn)                 at=$&track_at
meas tran fb_trk    find v(vcmfb)              at=$&track_at
meas tran bp_trk    find v(xsampler.bp)        at=$&track_at
meas tran bn_trk    find v(xsampler.bn)        at=$&track_at
meas tran topp_trk  find v(xsampler.xswp.top)  at=$&track_at
meas tran botp_trk  find v(xsampler.xswp.bot)  at=$&track_at
meas tran topn_trk  find v(xsampler.xswn.top)  at=$&track_at
meas tran botn_trk  find v(xsampler.xswn.bot)  at=$&track_at
meas tran gate_trk  find v(xsampler.xswp.gate) at=$&track_at
meas tran vddl_trk  find v(vddl)               at=$&track_at
meas tran top_hld   find v(xsampler.xswp.top)  at=$&hold_at
meas tran bot_hld   find v(xsampler.xswp.bot)  at=$&hold_at
meas tran gate_hld  find v(xsampler.xswp.gate) at=$&hold_at
meas tran vddl_hld  find v(vddl)               at=$&hold_at
meas tran outp_hld  find v(outp)               at=$&hold_at
meas tran outn_hld  find v(outn)               at=$&hold_at
meas tran tp_hld    find v(tp)                 at=$&hold_at
meas tran tn_hld    find v(tn)                 at=$&hold_at
meas tran fb_hld    find v(vcmfb)              at=$&hold_at
meas tran bp_hld    find v(xsampler.bp)        at=$&hold_at
meas tran bn_hld    find v(xsampler.bn)        at=$&hold_at

* ---- track ------------------------------------------------------------------
* Leakage at 125 C drops up to half a volt across a 1 Gohm path, so each held
* source is corrected by the distance left at the previous operating point
* before the distance is judged.
let value = supply
alterparam clklow=$&value
alterparam clkhigh=$&value
alterparam initon=0
alterparam rheld=1e9
alterparam rboot=1e6
let value = tran1.outp_trk
alterparam guess_outp=$&value
let value = tran1.fb_trk
alterparam guess_fb=$&value
let value = tran1.tp_trk
alterparam guess_tp=$&value
let value = tran1.bp_trk
alterparam guess_bp=$&value
let value = tran1.topp_trk
alterparam guess_top=$&value
let value = tran1.botp_trk
alterparam guess_bot=$&value
let value = tran1.vddl_trk
alterparam guess_vddl=$&value
let value = tran1.gate_trk
alterparam guess_gate=$&value
let value = tran1.outp_trk - tran1.fb_trk
set sensep = "$&value"
let value = tran1.outn_trk - tran1.fb_trk
set sensen = "$&value"
let value = tran1.bp_trk - tran1.tp_trk
set csp = "$&value"
let value = tran1.bn_trk - tran1.tn_trk
set csn = "$&value"
let value = tran1.topp_trk - tran1.botp_trk
set bootp = "$&value"
let value = tran1.topn_trk - tran1.botn_trk
set bootn = "$&value"
repeat 8
  alterparam vbootp=$bootp
  alterparam vbootn=$bootn
  alterparam vsensep=$sensep
  alterparam vsensen=$sensen
  alterparam vcsp=$csp
  alterparam vcsn=$csn
  reset
  op
  let value = $sensep + (tran1.outp_trk - tran1.fb_trk) - (v(outp) - v(vcmfb))
  set sensep = "$&value"
  let value = $sensen + (tran1.outn_trk - tran1.fb_trk) - (v(outn) - v(vcmfb))
  set sensen = "$&value"
  let value = $csp + (tran1.bp_trk - tran1.tp_trk) - (v(xsampler.bp) - v(tp))
  set csp = "$&value"
  let value = $csn + (tran1.bn_trk - tran1.tn_trk) - (v(xsampler.bn) - v(tn))
  set csn = "$&value"
  let value = $bootp + (tran1.topp_trk - tran1.botp_trk) - (v(xsampler.xswp.top) - v(xsampler.xswp.bot))
  set bootp = "$&value"
  let value = $bootn + (tran1.topn_trk - tran1.botn_trk) - (v(xsampler.xswn.top) - v(xsampler.xswn.bot))
  set bootn = "$&value"
end
* The outputs are shorted in track and take no part in the sampled noise,
* and their common mode is poorly defined in DC at 125 C, so their distance
* is printed but the judged distance is that of the sampling network.
let distance = vector(5)
let distance[0] = v(tp) - tran1.tp_trk
let distance[1] = v(tn) - tran1.tn_trk
let distance[2] = v(vcmfb) - tran1.fb_trk
let distance[3] = v(xsampler.bp) - tran1.bp_trk
let distance[4] = v(xsampler.bn) - tran1.bn_trk
let op_track_mv = 1000*vecmax(abs(distance))
let op_track_out_mv = 1000*(v(outp) - tran1.outp_trk)
let op_boot_mv = 1000*(v(xsampler.xswp.top) - v(xsampler.xswp.bot) - (tran1.topp_trk - tran1.botp_trk))
print op_track_mv op_track_out_mv op_boot_mv
if op_track_mv > 10
  echo "Error: the track operating point lies more than 10 mV from the transient"
end
noise v(track) vnoisein dec 20 1k 10G
let track_ngspice_uv = 1e6*onoise_total
print track_ngspice_uv
setplot previous
write track.raw onoise_spectrum

* ---- hold -------------------------------------------------------------------
alterparam clklow=0
alterparam clkhigh=0
alterparam rboot=1e15
let value = tran1.outp_hld
alterparam guess_outp=$&value
let value = tran1.fb_hld
alterparam guess_fb=$&value
let value = tran1.tp_hld
alterparam guess_tp=$&value
let value = tran1.bp_hld
alterparam guess_bp=$&value
let value = tran1.top_hld
alterparam guess_top=$&value
let value = tran1.bot_hld
alterparam guess_bot=$&value
let value = tran1.vddl_hld
alterparam guess_vddl=$&value
let value = tran1.gate_hld
alterparam guess_gate=$&value
let value = tran1.outp_hld - tran1.fb_hld
set sensep = "$&value"
let value = tran1.outn_hld - tran1.fb_hld
set sensen = "$&value"
let value = tran1.bp_hld - tran1.tp_hld
set csp = "$&value"
let value = tran1.bn_hld - tran1.tn_hld
set csn = "$&value"
repeat 4
  alterparam vsensep=$sensep
  alterparam vsensen=$sensen
  alterparam vcsp=$csp
  alterparam vcsn=$csn
  reset
  op
  let value = $sensep + (tran1.outp_hld - tran1.fb_hld) - (v(outp) - v(vcmfb))
  set sensep = "$&value"
  let value = $sensen + (tran1.outn_hld - tran1.fb_hld) - (v(outn) - v(vcmfb))
  set sensen = "$&value"
  let value = $csp + (tran1.bp_hld - tran1.tp_hld) - (v(xsampler.bp) - v(tp))
  set csp = "$&value"
  let value = $csn + (tran1.bn_hld - tran1.tn_hld) - (v(xsampler.bn) - v(tn))
  set csn = "$&value"
end
let distance = vector(7)
let distance[0] = v(outp) - tran1.outp_hld
let distance[1] = v(outn) - tran1.outn_hld
let distance[2] = v(tp) - tran1.tp_hld
let distance[3] = v(tn) - tran1.tn_hld
let distance[4] = v(vcmfb) - tran1.fb_hld
let distance[5] = v(xsampler.bp) - tran1.bp_hld
let distance[6] = v(xsampler.bn) - tran1.bn_hld
let op_hold_mv = 1000*vecmax(abs(distance))
print op_hold_mv
if op_hold_mv > 10
  echo "Error: the hold operating point lies more than 10 mV from the transient"
end
* The 1 keeps each device's output density in the spectrum plot, from which
* the OTA's share is summed. Only the densities are used, because ngspice's
* integrated per-device totals of the kit's devices read near 4e5 V. The
* plot names both flicker sources of a PSP device alike, which the binary
* reader refuses, so it is written as text, with eight digits to keep it
* near 10 MB.
noise v(outp,outn) vnoisein dec 20 1k 10G 1
let hold_ngspice_uv = 1e6*onoise_total
print hold_ngspice_uv
setplot previous
write hold.raw onoise_spectrum
set filetype=ascii
set rawfileprec=8
write hold_devices.raw all
.endc
.end
