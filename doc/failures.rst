.. ---------------------------------------------------------------------------
.. failures.rst                       design failures, causes and fixes
.. ---------------------------------------------------------------------------

====================
Fujeta failure log
====================

Each design failure met while building the macro is kept here with its cause
and fix, newest last within each block. Figures are from schematic runs at the
corner named: the benches of the sign-off configuration run one at a time
with `signoff sim`, or a single block or deck in ngspice, while the failure
was found and mended, and the full `signoff run` where an entry says so. The
figures of the present design are in the README's results table, with the
run that made them.

1 OTA and bias
==============

1.1 Loop gain of 60 dB at tt
   The first folding sources (30u/1.3u) and cascodes (30u/0.6u) ran at
   0.26 V drain-source, where the hv NMOS output conductance is high (an Early
   voltage near 3 V). The folding sources were lengthened to 3 um, the
   cascodes to 1.2 um, and the folding-source drain bias raised to 0.34 V.
   The loop gain at vdd/2 is now 72 dB at tt.

1.2 Loop gain 6.6 dB below open-loop gain times beta
   At low frequency the folding nodes swing about 43 times the input, and the
   pair's gate-drain capacitance feeds that back. The stability bench
   therefore reports the loop gain measured in the loop, never A times beta.

1.3 Folding-source drain voltage from 0.18 V to 0.35 V over the corners
   A small diode for vbnc did not track process and temperature. It was
   replaced by a cascode replica standing on an rppd resistor, which holds the
   drain margin near 0.34 V.

1.4 vcmi at 1.66 V
   Two stacked diodes ran in weak inversion and drifted about -3 mV/K. A
   single strong-inversion NMOS diode gives 1.08 to 1.20 V over the corners.

1.5 Bias core did not start
   The first start-up device drove vbp, but vbpc rests at vdd and blocks every
   PMOS cascode. The start-up device now charges vbnc from vdd.

1.6 Beta of 0.85
   An input pair of 0.5 um length added 0.33 pF to each OTA input. The pair
   never holds more than 2.6 V, so it uses 0.4 um, which gives beta near 0.89.

1.7 Hold noise above the plan
   The measured gamma is 1.04 and r is 2.4, against 0.8 and 2.2 in the plan,
   so the hold term is 130 uV instead of 116 uV at 125 C. The total meets the
   200 uV limit, and no fix inside the output headroom budget was found.

2 Switching rail
================

2.1 Drop of 0.184 V at rest and 8 mV/uA of load regulation
   The error amplifier's pair (4u/2u) ran in strong inversion with a gain
   near 1.4. A 20u/1u pair in weak inversion on an 11 uA tail, with a
   200 kohm load and a pass device five times the mirror, gives 0.7 mV/uA.

2.2 Ripple of 290 mV
   About 7 pC is drawn from vddl at each clock edge, against a 22 pF
   reservoir. The reservoir is now 211 pF of NMOS gate.

2.3 Reservoir of 48,000 um2
   Twelve 400u/10u MOS capacitors (211 pF) would have taken more area than
   the rest of the macro. Each clock edge draws about 4.7 pC from vddl
   within 20 ns, far faster than the rail's loop, so the dip is that charge
   over the reservoir and the ripple sets its size. Six units gave 44.5 mV
   and eight 33.5 mV at fast_hot (rail bench, schematic). Seven units
   (123 pF, 28,000 um2) give 38 mV against the rail's 50 mV ripple budget,
   and the loop keeps at least 71 deg of phase margin. At fast_hot the dip
   was 22.4 mV and the margins 88.0 deg (clock stopped) and 87.2 deg
   (running) with twelve units, and are 38.2 mV, 86.0 deg and 84.7 deg with
   seven (rail and rail_loop benches, schematic core). The drop rows moved
   by at most 14 mV.

2.4 The rail's loop could not be opened
   The pass device, the feedback divider and the reservoir all sat on vddl,
   so a probe between the rail and the macro measured an impedance ratio.
   The divider's top is now the port sense, joined to vddl in fujeta.spice,
   and the rail_loop bench breaks the loop there by Tian's method, with the
   clock stopped and with a DC sink equal to the running clock's average
   vddl current from a transient at the same corner.

3 Clock generator
=================

3.1 Delay inverters overshooting by 0.8 V
   Long-channel (2 um) delay inverters gave slow, overshooting edges that put
   4.16 V gate-source on the next stage at fast_hot. Delays now come from
   normal inverters loaded with cap_cmim.

3.2 Input inverter at 3.608 V gate-drain
   An inverter driven directly by clk (at vdd) saw vdd plus the coupled
   undershoot of its output at fast_hot. clk now enters through an NMOS pass
   device with its gate on vddl and a weak keeper.

3.3 Phase gaps too short
   p1e led p1 by 0.32 ns and p2 followed p1 by 0.87 ns at tt. Loaded delay
   stages in both paths give 1.2 ns and 3.9 ns.

4 Bootstrapped switch
=====================

4.1 Bottom plate at -0.65 V at the start of track
   The plate was released while the switch gate drew charge from it, which
   put 3.7 V gate-source on XMON. p1b now trails p1 by 2 ns on both edges, a
   clamp on p1b holds the plate, and a weak XMON turns XMTOP on gradually.

4.2 Discharge cascode at 3.54 V drain-source, then the switch left on at p2
   A current-limited discharge left the switch gate at 0.85 V above its
   source when p2 rose at fast_hot. The plate is now pulled down with a
   limited current first, the discharge opens only when p1b is high and p1
   is low, XMKEEP is weaker, XMOFF wider, and p2 waits 1.6 ns after p1b.

4.3 XMDROP at 4.03 V drain-source
   The bottom plate fell faster than the gate could follow through a 3 kohm
   XMTOP. The plate pull is slower and XMTOP is 1 kohm.

4.4 XMDROP at 3.62 V gate-drain at fast_hot
   At every start of track the p1 edge, coupled through XMOFFE and XMON,
   lifted ctl 0.32 V above vddl while the switch gate was still low. A
   38 fF capacitor on ctl then pulled the bottom plate to -0.5 V when XMON
   discharged it, which put 3.83 V gate-source on XMON. A 10 fF capacitor
   leaves 3.594 V at fast_hot (stress bench).

4.5 Trim decoder at 3.6009 V
   The static decoder ran on vdd, so at 3.6 V every off device sat exactly
   at the limit, and millivolts coupled from the DAC switches took one over
   it. The decoder now runs on vddl, so trim_dac has a vddl port, and the
   pins enter at a level below vddl (4.9 gives the present input stage).

4.6 Trim inputs made the macro's operating point fail to converge
   With the first vddl input stage, an NMOS pass device gated by vddl with a
   weak keeper, gmin and source stepping failed in a full `signoff run` at
   slow_cold (sfdr, stability) and at one trim mismatch draw at tt, and
   ngspice's fallback left the outputs 335 mV from the common mode. A block
   search on the hold operating point at slow_cold showed that removing
   trim_dac, the bootstrapped switches, the bias or the OTA, or replacing
   switch_rail by a source, each let it converge, and that gating the pass
   devices from vdd did too. Without the keeper, with an always-on pull-up
   in its place, or with the pass gates filtered by 200 kohm, it still
   failed, so the pass gate on the regulated rail is the part that matters;
   the mechanism inside ngspice's homotopies was not traced further. Each
   pin now enters through an rhigh divider to 0.85 of the pin (3.06 V at
   3.6 V), which has no feedback and a defined DC path, at the cost of up to
   5 uA from a high pin. In the CI run named in the README, no bench but
   the noise bench used the fallback; the noise bench still does for most of
   its track passes at 125 C, and lands within 0.9 mV of the transient
   there, inside its 10 mV check.

4.7 XMON at 3.599 V gate-source at fast_hot
   p1b releases the bottom-plate clamp only about 1.5 ns after p1 at
   fast_hot. The weak 0.5u/1.5u XMON pulled ctl down slowly from the
   overshoot that the p1 edge had coupled into it through XMON's own gate,
   so XMTOP turned on late and the switch gate still drew charge from the
   bootstrap capacitor after the clamp let go. That pulled the plate to
   -0.305 V. XMON at 0.4u/0.6u has twice the drive on a third of the gate
   area, the plate now dips to -0.134 V, and the largest stress at fast_hot
   is 3.510 V (ctl to gate, stress bench, schematic). A 0.6u/0.6u XMON put
   3.567 V on XMCLMP instead.

4.8 Switch nodes and tmid1 at 3.51 to 3.58 V at 3.6 V supply
   The stress bench (``signoff sim`` of the stress bench, extracted core)
   gave 3.509 V at fast_hot (xswp.xmdrop, gate-drain, the first start of
   track after the stopped clock) and 3.509 V at ff_wcs_3v6 (xswp.xmbot,
   gate-drain, at the hold edge). The crossing corners ff_3v6_cold and
   ss_bcs_3v6 gave 3.510 V (xmdrop) and 3.576 V (xclock.xmt1pa,
   drain-source), from ``signoff sim crossings/crossings.toml stress``.
   There were three causes. The p1 edge, coupled through the 4u XMOFFE,
   lifted ctl 0.21 V above top while the switch gate sat at vss. At the
   hold edge the gate discharge, 1.2 mA at its peak, drew its current from
   top through XMTOP, and that current came back into the bottom plate
   from vss through the clamps, so the plate fell to -0.20 V under XMBOT,
   whose gate is at vddl. In the clock generator's track gate, tmid1
   floats in hold between two off PMOS. After the 2 us of stopped clock at
   -40 C it rested near vss, and the falling clkb coupled it to -0.27 V.
   XMOFFE is now 2u. That alone let the gate, turning XMOFF off as it
   reached top, lift the floating offm 0.39 V above top (3.52 V across
   XMOFFE at ss_bcs_3v6), so a 10 fF capacitor now holds offm to top. The
   discharge now ends on the bottom plate (XMDISL's source on bot), so its
   current goes round the capacitor and not through the clamps. The plate
   now stays above vss at every hold edge, and the peak falls to 0.84 mA.
   The gate is still at or below 0.05 V when p2 rises. XMDIS is 4u,
   because its channel rises with dis at the start of track and lifted p1b
   by 0.08 V at 8u (3.502 V on XMCLMP at fast_hot). Putting XMDIS lowest,
   on the plate, instead put its channel charge onto the plate when p1b
   fell (3.489 V on XMON at ff_3v6_cold). The new XMT1K on p2b holds tmid1
   at vddl in hold. The largest stress is now 3.449 V at fast_hot
   (xclock.xmr2p, unchanged), 3.454 V at ss_bcs_3v6, 3.450 V at ff_wcs_3v6
   and 3.440 V at ff_3v6_cold (all on xmclmp, gate-drain), and 3.170 V at
   tt (same benches).

4.9 Trim pins drew up to 5 uA
   Through its rhigh divider (4.6) a high pin drew up to 5 uA, against a
   limit of 10 nA for a high pin in operation and in the planned power-down
   mode, in which vddl is pulled to vss while the pins may stay high and no
   device may hold more than 3.5 V. Each pin now enters through two NMOS
   pass devices in series, the first gated by the new port vgin and the
   second by vddl, and a weak keeper lifts the decoder input to vddl. The
   power-down step then put both pass devices and the decoder on vgin,
   which equals vddl in operation and sits a threshold below vq3 in
   power-down (note 9.2). With no other change the macro's
   operating point again fell back to the pseudo-transient, in both function
   runs and at codes 16, 48 and 63 of the trim_step bench at tt, while code
   0, with every input low, converged. The start switches of harness.inc
   now also tie each decoder input to its level from the code, vddl or 0,
   until 50 to 60 ns. loop.inc and rail_loop.sp tie in5, the one input high
   at their code 32, and loop.inc keeps that switch closed for its later
   operating points. Without it, or with it open and a starting guess in
   its place, the stability bench's hold operating point lay 0.7 to 1.3 V
   from the transient at tt. With these, every
   operating point of the function and trim_pin benches at the four
   corners, of the trim_step bench at tt, of the stability and rail_loop
   benches at tt and slow_cold, and of the stress bench at tt and fast_hot
   converged by dynamic gmin stepping (``signoff sim``). The noise bench's
   track passes at 125 C still use the fallback, nine times at tt, as they
   did before the change. The trim bench does not log its operating points,
   so its 200 readings over 20 mismatch samples at tt were solved again in
   ngspice from that run's decks. One fell back, sample 3 at code 32, 3.6 V
   and -40 C, whose reading lay within 3 uV of the one at 3.0 V and -40 C.
   The same 200 operating points with the divider stage, on that run's
   decks with the decoder and harness of before, gave two fallbacks, samples
   10 and 20 at 3.0 V and -40 C. The trim_pin bench of that commit read 4.2
   to 5.4 pA into each high pin at the four corners, nearly all of it
   through the 1 Tohm of the simulator's rshunt on the pin and its middle
   node. The power_down bench now reads the pins, in operation and in
   power-down (row trim_pin_current).

5 Benches and measurements
==========================

5.1 .noise stopped with "Too many iterations without convergence"
   ngspice refuses a noise input source that has no AC value, and reports
   the refusal with that message. The noise bench now names a reference
   source with an AC value on a noiseless dummy load.

5.2 Operating points of mismatch samples did not converge
   The trim bench's transient start failed at some mismatch draws, with
   source stepping exhausted at the iref node. Every simulation now runs with
   rshunt of 1 Tohm, which acts over seconds on picofarad nodes.

5.3 Trim search moving away from zero
   Codes above 32 inject into foldp, which raises outp - outn, so the held
   offset rises with the code. The search runs with that slope sign.

5.4 p1e opening after p1 was not seen by the function bench
   With p1e driven from the late p1 chain, the held error at tt moved from
   0.486 mV to 0.500 mV, because without mismatch the bottom-plate charge
   injection is the same on both sides. The planted fault aimed at the
   function bench is the crossed flip switches instead.

5.5 Track-state operating point of the noise bench at 125 C
   The 1 Gohm paths could not hold the charge-held nodes, because the
   bootstrapped gate leaks several nA at 125 C, and from a cold start the
   operating point fell back to ngspice's transient operating point, which
   landed in a different state on each run. The bootstrap capacitors now
   get 1 Mohm paths, every held source is corrected by the distance left at
   the previous operating point (eight passes), and each operating point
   starts from the transient's node voltages. The shorted outputs, whose
   common mode is poorly defined in DC and which take no part in the
   sampled noise, are printed but left out of the judged distance.

5.6 A .ic start left the outputs where ngspice's fallback stopped
   When gmin and source stepping fail, ngspice falls back to a
   pseudo-transient operating point, which ignores .ic and ends before nodes
   on 1 Gohm paths settle. At tt the stability bench's transient then began
   with the outputs at 0.03 V and vcmfb at 6.9 V, and the sfdr record at
   slow_cold began 335 mV below the common mode and settled only at sample
   20. harness.inc and loop.inc now tie the outputs, the top plates and
   vcmfb to their settled levels through bench switches of 1 kohm for the
   first operating point and open them at 50 to 60 ns, before the first
   clock edge. The stability bench's hold operating point starts from the
   transient's voltages, as the noise bench's does. From this start the
   first sfdr sample lies up to 8 mV from the steady common mode, which the
   CMFB removes at 0.29 a period, so the sfdr bench now runs in twelve
   samples before its 64-sample record instead of four.

5.7 Vectors of the rail loop's transient lost at the loop analysis
   In the rail_loop bench, ``alterparam sink=$&draw`` failed with "no such
   variable", because a vector made under one analysis is not in the current
   plot after the next one. The deck names the plot that made it (for
   example ``tran1.draw``), and every measure starts from a placeholder that
   the checks reject.

5.8 The sfdr record began before the common mode settled
   In the first ``signoff run`` with every row on the extracted core, the
   sfdr bench's check found the output common mode within 1 mV of its
   final value only from sample 13 at tt and at two other corners, one
   sample after the record began. A 4 us run of the bench's start at tt put
   the first held common mode 46 mV (extracted core) and 43 mV (schematic
   core) below its final value, because the bench starts vcmfb at vbn and
   it settles 16 mV lower. The CMFB removes 0.28 of the error a period, so
   the bench now runs in sixteen samples before its 64-sample record.

5.9 The OTA's share of the hold noise read 3.9e5 V
   ngspice's integrated per-device noise totals of the kit's PSP devices
   read about 4e5 V in the hold run, whose whole output noise is 121 uV, so
   the OTA's share could not be taken from them. Their per-device output
   densities are sound: at tt the squares of the 306 densities add up to the
   square of the whole output density within 2e-15 at every frequency. The
   noise bench now keeps the densities and ``fujeta.noise`` sums those of
   the OTA's devices and integrates them itself. It checks that the
   densities add up first. The plot names both flicker sources of a PSP
   device alike, which the binary raw reader refuses, so the bench writes
   it as text. At tt and 125 C the OTA gives 117.4 uV of the 121.1 uV hold
   noise (``signoff sim`` of the noise bench, extracted core).

5.10 Model agreement taken for a figure without its unit prefix
   The first CI run with the model bench failed the row model_agreement,
   although its figure was 0.0071 mV against the 1 mV limit: signoff reads
   a figure that far below its limit as one printed in the wrong unit. The
   model bench now lists error_max_mv in its as_printed, as the settle bench
   does for its microvolt errors.

5.11 The model bench could not find the sfdr bench's include
   When the previous-sample array moved into benches/previous_array.inc, so
   that the sfdr and array benches share it, the CI run of commit c09fe8c
   gave no model_agreement figure: the model bench writes the sfdr deck
   into its own run folder, where ngspice could not find the relative
   include. The model bench now names every include of a bench, other than
   the harness that it inlines, by its full path, and a test checks that
   each of its decks includes only files that exist. Its run at tt then
   gave the same figure as before, 0.011 mV (``signoff sim`` of the model
   bench, extracted core).

5.12 A trim reading without an operating point at 3.6 V and -40 C
   In the CI run of commit c8f99fe, which added the power-down entry
   devices of note 9.12, the trim bench's reading of mismatch sample 11 at
   3.6 V and -40 C found no operating point: ngspice's homotopies failed and
   its pseudo-transient stopped at its first step with "timestep too small"
   on iref. The same deck converged with XMN2K taken out, with the
   harness's start switch on pdhb taken out, or with a start level on iref,
   so the failure follows small changes as in note 9.6. A reading whose operating point fails now runs once more with the
   operating point from the pseudo-transient alone in 10 ns steps, as the
   rail_loop bench takes its own, and the trim log marks it. Sample 11 then
   read 0.998 mV there, and the 20 samples gave 0.018 to 0.430 mV after
   trim and at most 1.632 mV across supply and temperature (``signoff sim``
   of the trim bench at tt, extracted core), with no other reading marked.

6 Drawn core
============

6.1 Folding nodes of 180 fF
   A first placement mixed foldp and foldn folding sources in every row,
   which gave foldp 180 fF and 58 fF of coupling to foldn (wiring
   capacitors of ``signoff extract`` on that placement). Each row of
   folding sources now serves one side, in the order foldp, foldn, foldn,
   foldp, with the common-mode quarters in mirrored places. The folding
   nodes carry 118.6 fF and 116.4 fF with 5.4 fF of coupling.

6.2 Switch row tied to vss through the substrate only
   The ptap of the steering-switch row joined vss only through the
   substrate. ``signoff extract`` matched, and ``signoff run --only lvs``
   failed with the net reaching the rest of it only through the well or
   substrate. A Metal2 track now joins that tie to the vss line.

6.3 Extracted core six times slower than the schematic
   Magic writes each of the core's 629 fingers as a device. The function
   bench at tt took 403 s with that netlist against 69.5 s with the
   schematic core. With each group of parallel fingers merged into one
   device it took 118.6 s, of which the five dummies with all four terminals
   on one net, which carry the leftover junction areas of their nets, took a
   fifth. Without them it takes 97 s, 1.4 times the schematic. These runs
   shared the machine with up to three other simulations.

7 Model and trim procedure
==========================

7.1 The input sampled 0.34 ns before the hold edge
   The model bench's first run at tt stopped, because its ramps through the
   hold edge gave an aperture delay of -0.340 ns and the model then took only
   a sampling instant after the edge. The bottom plate lags the input through
   the 100 ohm source and the bootstrapped switch by more than p1e opens
   after the clock pin's 50 % point. The model now delays its input by the
   negative part of the aperture and samples at the edge, so either sign is
   taken. Without the aperture term the model would miss the transistors by
   up to 1.45 mV on the record's steepest samples (0.34 ns at 4.27 mV/ns).
   With it, the same run's samples agree within 0.007 mV (both figures from
   ``signoff sim`` of the model bench at tt, extracted core).

7.2 Model outputs read a step late
   The model first updated its outputs on a 0.5 ns grid at the grid instants
   themselves. A testbench reading at the same instants raced that update
   and got the previous value, off by up to 0.1 mV. Each update is now made
   one precision step (1 fs) early with the value of its grid instant.

7.3 Tester lines taken for code requests
   The trim command first asked for a reading with ``code N``. A tester
   program matching lines that start with ``code`` also took the result line
   ``code = 25`` as a request, which the first subprocess test showed. The
   request is now ``measure code N``, and the result starts with ``trim N``.

8 ADC array, single-ended input and run time
============================================

8.1 Array reset to vss lost the held charge
   The array bench with both arrays reset to vss and every join 20 ns into
   hold gave 0.34 to 0.54 mV of held error on the differential staircase,
   with the top plates down to -0.20 V at fast_hot, but on the single-ended
   2.8 Vpp staircase 186.5 mV at fast_hot, 86.2 mV at tt, 37.1 mV at
   slow_hot and 21.6 mV at slow_cold, with tp down to -0.66 V (``signoff
   sim`` of the array bench at the four corners, extracted core). At the
   join the output falls toward vss, the flipped sampling capacitor carries
   0.89 of that onto its top plate, and below about -0.3 V the top-plate
   switch (its gate at vss in hold) and its drain junction conduct and drain
   held charge. No vcmi or single-plate clamp serves every array level
   (design review, K1 and K2). The fix is a stated load: the array is reset
   within vocm +-0.5 V, where the same bench gives at most 2.74 mV
   (single-ended, both arrays at the low edge, fast_hot) with the lowest
   plate at -0.31 V. The rows array_low, array_high, array_split and the
   single-ended array rows hold it at the edges, and the stretch row
   array_vss keeps the single-ended vss case printed.

8.2 A 10 ns largest time step stopped the SFDR record
   To shorten the long transient runs, each deck's largest internal step was
   raised from the 1 ns print step. With 10 ns the SFDR record at tt stopped
   at 34.1 us, a clock rising edge, with "timestep too small" at the iref
   node, and its single-ended twin at 44.1 us; the start-up bench stopped the
   same way during its supply ramp (``signoff sim`` at tt). The function
   and array benches ran at 10 ns at all four corners, but in the CI run of
   commit 2d988eb the planted crossed-flip fault stopped the function bench
   the same way 78 ns into the run, so the fault check got no figure and
   failed. The decks then took 5 ns, with which the faulted function bench
   ran and gave 2975 mV of held error at tt. The array bench, which no
   planted fault changes, keeps 10 ns, with which it ran at every corner in
   that CI run. At 5 ns the start-up bench still stopped the same way at the
   crossing corner ss_bcs_3v6, 5.4 us into its ramp (``make crossings`` at
   commit 277615c), so it is back at its 2 ns print step with no larger
   internal step, and it ran at the four corners and the six crossing
   corners. The stress bench never left its 1 ns step. The bias loop's step
   failure was not traced further.

8.3 Start-up figure read the first sample only
   The start-up bench read its first held sample 1.0005 us after the
   supply's 90 % point, so its figure was that first read (1.0005 us at every
   corner) whatever the macro did. It now reads every clock period from the
   ramp's start, prints when the held output came within 5 mV for good
   (ready_us) and the supply there (ready_supply_v), and its figure is the
   time from the 90 % point to that sample, or zero when it comes first. At
   tt the held output was ready 8.0005 us into the 10 us ramp, at 2.64 V
   (``signoff sim`` at tt, extracted core).

8.4 Single-ended SFDR of 56 dB at slow_hot
   The first single-ended record (2.8 Vpp on inp, inn at vdd/2) gave
   72.1 dB at tt, 65.2 dB at slow_cold, 56.4 dB at slow_hot and 74.9 dB at
   fast_hot (``signoff sim`` of the sfdr bench, extracted core), with the
   second harmonic largest, while the single-ended staircase held within
   0.2 mV. A fit of the record's error gave a sampling delay that grew by
   0.64 ns per volt of input at slow_hot. In track the P top plate's current,
   up to 8 uA, has no N-side twin to cancel it at vcmi, and vcmi, a diode at
   10 uA with about 25 kohm of 1/gm, followed the input by 0.43 V. The top
   plate switches' resistance, and with it the sampling delay, followed
   vcmi. With an ideal 1 nF on vcmi the record gave 78.3 dB at slow_hot;
   top-plate switches three times as wide gave 64.4 dB. The vcmi diode and
   its source now run at 100 uA at the same current density, and the record
   gives 72.7 dB at slow_hot and 81.6 dB at slow_cold. The same change
   lowered the plate on the single-ended top sample with the array at its
   low edge, because vcmi no longer rises with the input: the
   single_array_low figure at fast_hot went from 2.74 to 3.55 mV (limit 5).
   vcmi and its diode were later replaced by the level of notes 8.5 and
   8.6, which follows the input common mode.

8.5 Top-plate level: first cut at 65.1 dB at slow_hot
   The first cut of the level that follows the input common mode ran its
   source follower at 10 uA, with top-plate switches of w=16u. The
   single-ended record with an array holding the previous sample gave
   66.6 dB at tt and 65.1 dB at slow_hot (limit 66), and about 67 dB
   without the array, with the second harmonic largest; a fit of the held
   error against the input gave a square term of 0.54 mV/V2. These runs
   were made while designing, with a copy of the sfdr deck that had the
   array before the bench took it as an option (extracted core). With a
   single-ended input the plates' track current has no twin on the other
   side and flows through the follower, whose 1/gm at 10 uA moved lev, and
   with it the switches' resistance and sampling instant, with the input.
   The follower now sinks 40 uA, the switches are twice as wide, and their
   gate is driven to sense, the follower's own gate, so that their
   overdrive is the follower's Vgs whatever the level. A gate driven from a
   replica diode in place of sense gave 79.1 dB at tt and 75.9 dB at
   slow_hot in the same kind of run, short of the 80 dB aim.

8.6 Level follower at 3.504 V at fast_hot
   With the follower's drain on vdd, the stress bench gave 3.504 V across
   it at fast_hot (own row, at most 3.5 V): at the start of track the
   plates' step pulls lev toward vss, and the follower, which then carries
   the plates' recharge current, saw nearly the whole supply from drain to
   source. A 9 kohm rppd resistor in its drain (XRLF) takes part of the
   supply while that current flows, and 300 fF on sense (XCLS) keeps sense
   above about 0.7 V while the switches' gate line charges from it. The
   stress bench at tt gave 3.172 V on the whole macro afterwards
   (``signoff sim`` of the stress bench, extracted core), and in the CI run
   of commit 6950437 the stress row's worst was 3.451 V at fast_hot, on the
   input switch's clamp device, not on the follower.

8.7 The single-ended record stopped at its common-mode check
   With the plates on lev, the single-ended record at slow_hot gave no
   figure: the bench found the output common mode within 1 mV of the mean
   of its last eight samples only at sample 72, after the record's end
   (``signoff sim`` of the sfdr bench, extracted core). The held common
   mode now follows the input common mode by about 2 mV a volt, so it
   carries +-1.5 mV at the signal frequency, and the check counted that as
   an unsettled start. The start transient itself, read as the difference
   of each run-in sample from its twin 64 samples later with the same
   input, was 9.3 mV at the first sample and 1.0 mV at the eighth. The
   bench now judges the run-in that way, against the same 1 mV, and runs in
   twelve samples in place of eight. The record's figures were 80.7 dB
   with the array and without it.

9 Power-down mode
=================

9.1 The clock gate kicked clkin above vddl
   With the wake-up gate placed in the first clock inverter as a NAND of
   clkin and wakingb, pd rising while clk was high switched clkb with clkin
   static, and the gate-drain charge of the NAND's devices lifted clkin, held
   only by its keeper, to 3.91 V at fast_hot (stress bench, XMIBN
   gate-source). The NAND now takes the clock from clkr, two inverters after
   clkin.

9.2 Trim units at vdd in power-down
   With the decoder on vddl, every steering and dump switch was off in
   power-down, and the trim units' nodes charged through the current sources'
   leakage to vdd, 3.7 V from drain to source across the steering switches at
   fast_hot (stress bench, xota switches after pd rose and after it fell).
   The decoder now runs on vgin, which stays a threshold below vq3 in
   power-down, so the switches stay set and hold the units' nodes low. A
   first version also released iref before vddl was back, with the same
   result 140 ns after pd fell. The current sources now wait, because vbp is
   held at vdd through XMPDP until vgin follows vddl back up.

9.3 The stack's taps dragged by the bias lines and a reset capacitor
   In the first version the wake-up count's reset was a 1 pF capacitor
   charged from vmid, and the cascode lines were pulled to vmid through
   minimum-length devices. vmid fell from 1.65 to 0.95 V on entry to
   power-down and rose to 2.3 V on wake-up at tt (wakeup bench), which slowed
   vddl's start through the rail's series device, so the bias was not settled
   when the count ended and the wake-up took 7.65 us. The reset now charges
   rstb from vddl through a weak device, the line pulls are weak, and vbnc is
   no longer pulled: with iref at vss it rests a few hundred mV above vss,
   where no device reaches 3.5 V.

9.4 The bias restart ran away
   Holding iref at vss until the count's reset ended, with vbnc pulled to
   vmid and XRN cut, left vbnc at 0.4 V when the bias restarted, so iref's
   cascode was starved and vbn overshot to 1.65 V for about 1 us (wakeup
   bench at tt, wake-up 7.65 us). iref is now released with pdd, vbnc is not
   cut, and the start-up device XMSU, now 2u/1u and on vddl, lifts vbnc
   within about 0.1 us. XMSU's drain was on vdd before, which put 3.6 V from
   gate to drain with iref at vss (stress bench at fast_hot).

9.5 The vocm start drew the rail down
   A first vocm start divider of 4.4 kohm drew 0.68 mA from vddl while the
   macro woke up, and with the rail's error amplifier still starting, vddl
   took over 1 us to come up at tt and sat 0.18 V low. The divider is now
   13.2 kohm, 0.23 mA.

9.6 Operating points after the power-down block
   With the power-down block in place, ngspice's DC homotopies failed at
   every corner, and its pseudo-transient fallback failed in the wakeup
   bench at tt and slow_cold. Replacing parts of the block by ideal sources
   in the failing decks traced it to the nodes through which the block feeds
   the rest of the macro: a PMOS that joined vgin to vmid when vddl was low,
   the logic that gated iref's pull-down, and the vocm start divider, whose
   resistor ends floated between its off switches. Any one of them kept the
   homotopies from converging, and the outcome flipped with small changes
   elsewhere. The first was replaced by a follower from vq3 and the second
   by pdd itself. A divider with its switches between its resistors and
   vocm was tried and dropped again, as the stability bench then missed its
   own operating-point check at slow_cold (note 9.10). The start switches of harness.inc also tie the block's outputs and
   internal state to their operating levels, which made the direct solution
   converge in every run of the function, power_down, wakeup and stress
   benches at the four corners (``signoff sim``); loop.inc keeps those
   switches closed in every operating point. The rail_loop bench still
   failed at tt and slow_cold, so its operating points come from the
   pseudo-transient alone, 20 us in 10 ns steps, which gave the homotopies'
   vddl to 1 uV where those converged. The trim-code test case now holds
   vddl at 22/24 of vdd by a source in place of the rail.

9.7 The time step collapsed when pd reset the count
   At slow_cold the power_down bench stopped 25 ns after pd rose with
   "timestep too small", as the count's latches were reset. Their nodes
   carried only the gates of minimum devices. With 5 to 30 fF of wire load on
   the latch, stack and driver nodes the run completes.

9.8 Trim cascodes at 3.58 V while the bias restarts at fast_hot
   After power-down the bias takes about 0.7 us to restart, most of it
   iref's 10 uA charging the 10 pF of vbn and its gates. Meanwhile the
   trim units' nodes sit at vss through the decoder's switches, and the
   trim current sources and their cascodes, with vbp and vbpc both near
   vdd, hold the source nodes at vdd, so each cascode carries nearly the
   whole supply from drain to source. Four attempts on the stress bench at
   fast_hot (``signoff sim``, extracted core), each against the 3.5 V of
   device_stress_margin:

   1. Decoder on vddl, iref released with pdd: 3.73 V on the steering
      switches 140 ns after pd fell (note 9.2).
   2. Decoder on vgin, vbp held at vdd until vgin followed vddl back up:
      3.61 V on XMN2C, whose drain vbp was held while vbn rose.
   3. vbp and iref released together with pdd, XMSU 2u/1u: 3.58 V on the
      trim cascodes XMC0 to XMC4, 0.75 us after pd fell.
   4. XMSU 10u/1u, to lift vbnc faster: 3.579 V, the same devices.

   The stress_pd bench, which raises pd in the track phase of a +1.6 V
   sample and ends 0.85 us later, found the same devices at 3.55 V at
   fast_hot as the bias turns off on entry. The specification's 3.6 V of
   device_stress is met at every corner, and the other corners stay at or
   under 3.34 V. A fix would hold vbpc at a
   mid-level, with XRP cut, until the bias current flows, so that the
   cascodes conduct and split the supply with their sources. It is not
   built, and the row stands in signoff/pending with its figure.
   With the entry of note 9.12 the stress bench gives 3.570 V on the same
   devices, 0.68 to 0.75 us after pd falls (``signoff sim``).

9.9 vddl 30 mV low from the reference divider's cut
   The cut on top of the rail's reference divider, two PMOS devices of
   4u/0.5u in series with its 0.34 Mohm, lowered ref by 0.7 %. vddl sat
   30 mV lower, and the rail bench's largest drop at fast_hot came to
   0.365 V against the 0.35 V of rail_drop_high (the CI run of commit
   7ae1afd, stopped before its end, and ``signoff sim``). The cut devices are
   now 40u wide (20u on the vocm divider), and the drop at fast_hot is
   0.294 to 0.333 V (``signoff sim`` of the rail bench).

9.10 The stability bench's hold operating point 11.6 mV off at fast_hot
   The stability bench solves its hold operating point with each
   charge-held node tied through 1 Gohm to the level of its transient. With
   the outputs' power-down and wake-up switches in place, their leakage at
   fast_hot, some 10 pA, lifted both outputs 11.6 mV above the transient
   through those paths, past the bench's own 10 mV check, so the phase
   margins had no value (``signoff sim``, extracted core). At slow_cold the
   same check failed in the CI runs of commits 7ae1afd and 2cebb10, and
   passed in later runs. The stability bench now ties them through
   100 Mohm, which puts their pole near 6 kHz, far below the crossovers.

9.11 Trapezoidal integration stopped the SFDR record at slow_cold
   Trapezoidal integration ran the function bench at tt in 25 % less time
   with the same held error, and took 34 minutes for the rows in the CI run
   of commit 2cebb10. There the differential SFDR record at slow_cold
   stopped at 0.6 us with "timestep too small", where gear had given
   106.5 dB in the CI run of commit 7ae1afd. The rows run with gear again.

9.12 Power-down entry at 3.80 V with trim units steered
   On entry pdd took vbn, vcmfb and the outputs to vss within about 100 ns,
   while vbp rose towards vdd only through XMPDP, from hcut and with a
   quarter of vdd of gate drive (3.19 V 0.21 us after pd at fast_hot). The
   tail and the steered trim units went on driving the folding nodes, which
   had lost their NMOS sinks, up to 3.4 V, and the outputs, pulled to vss
   through the closed flip switches, took the top plates below vss. The
   input pair saw up to 3.80 V from gate to tail, and a steered unit's node,
   cut off by its select switch, charged to vdd across its dump switch
   (3.62 V). Code 32, the only code that the stress benches ran, steers no
   unit. At fast_hot the rows power_down_entry_track_63,
   power_down_entry_hold_63 and power_down_entry_hold_0 gave 3.778, 3.789
   and 3.802 V (``signoff sim``, extracted core). Two attempts:

   1. pdhb, a level that falls from vdd to a threshold above vq1 as soon as
      pd rises, gates a 10u/0.5u pull-up XMPDF on vbp, which lifts vbp to
      within 30 mV of vdd in 10 ns, ahead of pdd: 3.554 V at fast_hot on
      XMN2C, whose drain vbp now sat at vdd while XMN2 still held its
      source low, and 3.621 V at ss, 3.6 V and -40 C, where vbn's fall
      coupled that source 23 mV below vss.
   2. XMN2K, an NMOS on vq3 in series above XMN2C, keeps XMN2C's drain at
      vq3 less a threshold once vbp is at vdd. The entry now gives at most
      3.500 V at the four corners, on the clock gate's XMIN1N, at every code
      run (0, 32, 40, 48 and 63), with pd in track or hold, the clock
      running or stopped and iref on or off (``signoff sim`` of the
      stress_pd bench), and at most 3.5999 V at the ten crossing corners
      (make crossings at commit 6a08696). That figure is the trim
      decoder's XOP4b at the first clock edge, whose series node ngspice's
      pseudo-transient operating point left 0.2 V above vddl at ss with
      fast passives, 3.6 V and -40 C.

   The power-down current fell from 0.475 to 0.364 uA at fast_hot, as vbp
   now reaches vdd where XMPDP left the current sources conducting, and
   the wake-up stayed at 2.65 us at every corner (``signoff sim``). The
   start-up came one clock period later at tt, slow_cold and slow_hot (2.0,
   3.0 and 3.0 us in the CI run of commit c8f99fe), as pdhb lags vdd while
   the supply ramps and XMPDF holds vbp near vdd until the control's levels
   are up. That run's start-up deck at tt was ready at 11.0005 us, and at
   10.0005 us with XMPDF taken out (ngspice).

9.13 The bias restart overshoots at 3.6 V and -40 C
   make crossings at commit 6a08696 ran the stress bench at the 3.6 V
   crossings for the first time with the power-down mode. At ff, tt, and
   ss with fast passives at 3.6 V and -40 C, vbn overshoots to 1.58 V in
   the wake-up and vbnc jumps to 3.4 V 0.2 us after the clock is released
   (tt, 3.6 V, -40 C). The level follower's sink holds lev near vss, sense
   and the top-plate gate rise to vdd, and the sampler's XMGP and XMGN see
   3.623 V from gate to drain, the CMFB's XM8 and XM10 3.622 V from gate
   to source. The circuits before note 9.12 gave 3.623 and 3.621 V at tt and
   ff there (``signoff sim``). It is not mended, and the case stands in
   signoff/pending.

9.14 No operating point for the rail's loop at ss, 3.6 V and -40 C
   At ss_3v6_cold, a crossing corner added in the same run, the rail_loop
   bench's pseudo-transient stops with "timestep too small", before and
   after note 9.12, so the rail's phase margins there are not measured.
   The rail bench's drop there stays within 0.308 to 0.346 V. It is not
   mended, and the case stands in signoff/pending.
