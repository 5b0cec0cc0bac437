.. ---------------------------------------------------------------------------
.. design_review.rst                  review findings and their coverage
.. ---------------------------------------------------------------------------

=====================
Fujeta design review
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through
it: headroom, range, stability and start-up at the worst corner, the clock
sequences, and the CPU time of the longest run. A second review of the plan
added the cases R1 and R2. Each finding is listed below with its failing case,
its severity, the fix and the test or run that covers it. A finding whose
cover is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In hold, vcmfb, the top plates and the bootstrap capacitors hold only
       charge. A plain operating point is singular or puts the outputs at a
       rail, so a loop-gain or noise run would measure a dead amplifier.
     - blocks three rows
     - The stability and noise benches first run a transient, then give each
       charge-held capacitor 1 Gohm (noiseless) in series with a bench source
       at the voltage it holds, and fail when the operating point lies more
       than 10 mV from the transient. The bootstrap capacitors get 1 Mohm,
       because their gate leaks several nA at 125 C. Transients start in
       hold from the settled common mode.
     - ``op_error_mv``, ``op_track_mv`` and ``op_hold_mv`` printed by the
       stability and noise benches at every corner.
   * - DR2
     - Rail-to-rail logic on a 3.6 V supply overshoots the 3.6 V device limit
       by up to 60 mV on fast edges.
     - blocks device_stress
     - switch_rail makes vddl 0.2 to 0.35 V below vdd, and clock_gen, the
       switch drivers and the bootstrap capacitors run from it.
     - The stress bench at every corner, naming the worst device, and at the
       crossing ff, 3.6 V, -40 C in ``make crossings``.
   * - DR3
     - At the start of track the bottom plate holds the last output, up to
       1.6 V from the new input. A fast bootstrapped gate puts about 4 V
       gate-to-drain on the sampling switch.
     - blocks device_stress
     - The bootstrapped gate rises over several nanoseconds, and the bottom
       plate is pulled toward the input before the gate is lifted.
     - The stress bench with alternating full-scale samples, which also
       prints the switch's gate-to-bulk voltage.
   * - DR4
     - Saturation voltage grows about 1.5 times from -40 C to 125 C, so a
       headroom budget set cold fails at 3.0 V and 125 C.
     - blocks sfdr and function
     - The output-stack budget is set at 3.0 V and 125 C, and the corner
       slow_hot is signed off.
     - function, settle and sfdr at slow_hot.
   * - DR5
     - Twenty trim samples of eleven readings from an unsettled start take
       several CPU hours.
     - breaks CI
     - Each reading runs three clock periods from the settled start, and a
       sample's readings share one ngspice session.
     - The trim bench prints ``readings`` and ``simulated_us`` for each
       sample. The CI run time is recorded in the README.
   * - DR6
     - The noise budget assumed r = 1, which removes the noise margin.
     - removes margin
     - The input pair runs near weak inversion. The measured gamma is 1.04
       and r is 2.4, so the hold term is above the plan and the total still
       meets the limit.
     - The noise bench at 125 C at every corner, which prints the OTA's part
       of the hold noise (``hold_ota_uv``, ``hold_ota_share``), summed from
       ngspice's per-device output densities after a check that they add up
       to the whole at every frequency.
   * - DR7
     - A trim unit sized at the OTA input gives 0.96 mV at the held output.
     - removes margin
     - The unit is I_tail/160, stated at the held output.
     - The trim bench prints ``step_mv`` at the held output.
   * - R1
     - With the clock stopped the circuits on vddl draw almost nothing, so a
       dropper sized for the running load lets vddl rise to vdd, and the
       first clock edges swing the full 3.6 V.
     - blocks device_stress
     - switch_rail has a defined drop with no load.
     - The stress bench starts with the clock stopped for 2 us at the settled
       supply. The rail bench holds the drop with the clock stopped and
       running.
   * - R2
     - A startup bench with a shorted input passes with a dead amplifier,
       because the reset switch ties the outputs together.
     - gives a false pass
     - The startup bench applies +1.5 V differential and reports the first
       sample after which every later sample stays within 5 mV.
     - The startup bench at every corner.

2 Changes to the plan
=====================

Two changes were made to the plan while the blocks were built, and each was
checked against the cases above.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Covered by
   * - trim_dac gains a vddl port, and its decoder runs on vddl behind one
       rhigh divider to 0.85 of the pin, a pin (up to 5 uA from a high pin).
     - A static decoder on vdd holds exactly 3.6 V at fast_hot, and coupled
       millivolts took one device over the limit.
     - The stress bench at every corner, and the trim DAC code test.
   * - The sampling capacitors and their switches form the subcircuit
       sampler inside fujeta.
     - The stability bench must open the loop at the OTA outputs, which is
       only possible when the OTA is a separate instance beside the rest.
     - The stability bench, which connects the same instances as fujeta.

3 Findings of the layout step
=============================

The plan for the drawn core, the corner crossings and the rail was read again
against the sign-off tool's rules for drawn cells, crossings and faults, which
gave the findings L1 to L5. The findings S1 to S3 came from the macro's own
figures at the corners. Each is listed below with its failing case, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A row's ``at`` moves only supply, temperature and deck parameters, so
       process against passives cannot be reached from the locked corners,
       and the trim-code case loaded typical models itself.
     - gives false figures
     - ``make crossings`` runs each block's shortest bench from
       crossings/crossings.toml, outside signoff/, at ten crossing corners.
       The trim-code case takes its models, supply and temperature from its
       caller and prints them.
     - The run of ``make crossings`` in the crossing-corner document, and
       the trim-code test, which checks the title and corner lines.
   * - L2
     - The pass device, the divider and the reservoir sat on vddl, so the
       rail's loop could not be opened, and an .ac with the clock held sees
       only the idle load.
     - gives a false pass
     - The divider's top is the port sense. The rail_loop bench breaks the
       loop there by Tian's method, with the clock stopped and with a DC
       sink equal to the running clock's average vddl current.
     - Rows rail_pm_stopped and rail_pm_running at every corner, and
       ``ring_mv`` from the rail bench.
   * - L3
     - Two drawn cells cannot interleave the trim units with the tail, and
       the folding-node routes between them would be extracted nowhere.
     - layout cannot match
     - One drawn cell, ota_core, holds the OTA with the trim current cells
       and steering switches. The decoder and its pin dividers are the
       schematic block trim_decoder.
     - ``signoff run`` on signoff/ota_core.toml (drc, lvs, pex and
       settling_extracted at every corner), and every row of the macro on
       the extracted core.
   * - L4
     - Magic writes each of the core's 629 fingers as a device, which made
       the function bench at tt 5.8 times slower than with the schematic
       core (single ``signoff sim`` runs, failure note 6.3).
     - breaks CI
     - ``make extract`` merges each group of parallel fingers into one
       device with ng and summed junction areas, keeps every wiring
       capacitor, leaves out dummies with all terminals on one net, and
       signoff's ``extracted`` key takes that netlist.
     - The merge's unit tests, signoff's lvs and pex on the merged netlist,
       and the CI run time in the README.
   * - L5
     - A layout fault is caught only from a configuration that checks the
       layout, and only after the GDS is rebuilt.
     - gives a false pass of the fault check
     - The drain slip in the input pair is a ``[[fault]]`` of
       signoff/ota_core.toml with ``build = "make layout"`` and
       ``fails = "lvs"``. ``make test`` builds the GDS before either run.
     - The faults check of signoff/ota_core.toml.
   * - S1
     - The switch_rail regulator is a feedback amplifier whose phase margin
       had not been shown.
     - could hide an oscillating rail
     - The loop is opened at the sense port (L2).
     - Rows rail_pm_stopped and rail_pm_running, at least 60 deg.
   * - S2
     - device_stress was met by a few millivolts at fast_hot: up to
       3.599 V on XMON of the bootstrapped switch while the bottom plate
       undershot to -0.305 V.
     - removes margin
     - XMON at 0.4u/0.6u finishes charging the switch gate while the clamp
       still holds the plate.
     - Row device_stress at every corner, and the own row
       device_stress_margin (at most 3.5 V): 3.449 V at fast_hot in the CI
       run named in the README, with the extracted core (failure log, note
       4.8).
   * - S3
     - The rail's reservoir of 48,000 um2 of gate would have dominated the
       macro's area.
     - costs area
     - Sized by its ripple against the rail's 50 mV budget: seven units,
       123 pF, 28,000 um2.
     - ``ripple_mv`` and ``ring_mv`` of the rail bench and the rail rows at
       every corner.

4 Findings of the array and single-ended step
=============================================

The plan for the ADC's switched capacitor array and for single-ended use
was read against the built netlists and a first kick run (both arrays reset
to vss, joining 20 ns into hold: 48.9 mV of held error at fast_hot, tn at
-0.52 V). That gave the findings K1 to K5. In hold a top plate sits at vcmi
plus 0.89 of its output's move from the sampled input, and the top-plate
switch's gate is at vss, so a plate below vss turns on the switch's channel
and its drain junction. Each finding is listed below with its failing case,
the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - No vcmi keeps the top plates inside the rails for an array at any
       level: a single-ended top sample with both arrays at vss would put tp
       near -1.2 V at fast_hot, and the vcmi that prevents it brings the
       input pair past its upper limit at slow_hot.
     - blocks the work
     - The array's levels are a condition of the load: within vocm +-0.5 V,
       in common mode and differentially. With these levels every row below
       is met with vcmi and the top-plate switches unchanged, so no level
       that follows the input common mode was added then. K6 later showed
       that an array holding the previous sample breaks this, and the top
       plates now sample against such a level (section 6). The lowest plate, on a
       single-ended top sample with both arrays at the low edge, stays above
       -0.35 V.
     - Rows array_low, array_high, array_split, single_array_low and
       single_array_high at every corner, whose bench prints the lowest and
       highest tp and tn after the first join; the stretch row array_vss
       prints the single-ended held error with both arrays at vss.
   * - K2
     - A clamp on one top plate moves 0.6 pC of held charge, 0.3 V of error.
     - breaks function
     - No clamp was added, on one plate or on both, since the stated load
       keeps the plates within the range that the rows meet.
     - The same rows as K1.
   * - K3
     - The two arrays can hold opposite levels after a near full-scale code,
       which moves the outputs differentially with no common-mode part for
       the CMFB to act on.
     - breaks function
     - The load conditions and the rows include one array at each edge.
     - Row array_split (outp array at vocm - 0.5 V, outn array at vocm +
       0.5 V) at every corner. The single-ended bench was run with both
       split orders at every corner outside CI (README, section on the ADC's
       array).
   * - K4
     - A join late in track reaches the flip with the outputs pulled off the
       common mode, and the CMFB's refresh capacitors keep the residual.
     - breaks function
     - The moments at which the array may join are stated: from the start of
       track to 20 ns into hold. The array bench steps each level's join
       through that window (500, 250, 100, 20 and 1 ns before the hold edge,
       at it, and 5 and 20 ns after it), so the late-track joins of K4 are in
       every array row.
     - The array rows at every corner, and array_settling (error 400 ns
       after the hold edge with the array joined, both arrays at the low
       edge).
   * - K5
     - A 3.2 Vpp single-ended range runs from -0.1 to 3.1 V at 3.0 V,
       beyond both rails.
     - blocks the work
     - The single-ended range is 2.8 Vpp on inp with inn at vdd/2, inside the
       rails at 3.0 V and at 3.6 V.
     - Rows single_function and single_sfdr at every corner, and the
       single-ended array rows; the datasheet's table of the held error
       against the input common mode shows the reference moved from vdd/2.

5 Findings for the drawn macro and the power-down mode
======================================================

The plan for the drawn macro and a power-down mode was read against the
built netlists and the sign-off tool's rules for drawn cells, which gave the
findings M1 to M5, and the power-down entry runs gave M6. The power-down
mode is now built, and M1 to M4 and M6 name the rows and runs that cover
them. The drawn macro is not built yet, so M5 names the test that the later
work brings, and its parts stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Power-down entered during track leaves the bootstrapped switch gates
       charged near 5.6 V at fast_hot, with the clock generator stopped and
       nothing to discharge them.
     - breaks device_stress
     - pd resets the wake-up count at once, and its waking output holds the
       clock generator's first gate in hold whatever clk does. A copy of pd
       delayed by about 50 ns (pdd) then turns the rail, the bias and the
       dividers off and pulls the outputs to vss.
     - The stress bench now raises pd in the middle of a track phase and of
       a hold phase, holds it for 2 us and releases it, with iref on, under
       the rows device_stress and device_stress_margin at every corner. The
       planted fault clock_gate_open, in which the clock gate ignores
       waking, must fail device_stress (5.40 V at fast_hot in a
       ``signoff sim`` of the stress bench on the patched copy, on
       XMCHG and XMCAS of the input switches, the devices of this finding).
   * - M2
     - Off levels put the full supply across single devices (cascodes with
       their gates at opposite rails, the rail's pass device).
     - breaks device_stress
     - In power-down vbp goes to vdd, vbpc to vmid and vbnc rests a few
       hundred mV above vss. The pins' pass devices are gated by vgin, which
       stays a threshold below vq3, the pass device has a series device on
       vmid, the cuts from vdd are two-device stacks on hcut and vmid, and the
       control runs on the stack's mid-levels. The trim decoder runs on vgin,
       so its switches keep the trim units' nodes off vdd.
     - The same stress runs, in power-down and through both edges at every
       corner. The failure log (9.1, 9.2, 9.4) gives the cases that the
       bench found on the way.
   * - M3
     - Wake-up restarts the CMFB from zero, and the common mode needs about
       eight periods to come within 50 mV at slow_hot.
     - breaks the wake-up row
     - The wake-up count holds the clock in hold, the outputs at vocm and
       vcmfb at vbn until the second rising clk edge after vddl and the bias
       are back, and a 13.2 kohm divider from vddl starts vocm in that time.
     - Row wakeup at every corner, from a +1.6 V differential input, read
       from the first hold edge after pd falls. A run at slow_hot with the
       outputs' and vcmfb's hold switches taken out (``signoff sim`` of the
       wakeup bench on a patched copy) gave the same 2.65 us as the design,
       so the bias and clock sequence, not the hold, sets the figure there.
   * - M4
     - Trim pins and iref draw current that a power-down row reading i(vdd)
       alone would not see.
     - gives a false pass
     - Trim pins enter through two pass devices gated by vgin and a keeper,
       and iref is pulled to vss by pdd, which takes the system's current if
       it is left on.
     - Row power_down_current sums vdd, clk, pd, the six trim pins (all
       high) and both inputs with iref off, and row trim_pin_current reads
       each high pin in operation and in power-down, at every corner. The
       datasheet states that the system turns iref off in power-down.
   * - M5
     - Extracting every leaf multiplies CI time about 3.5 times.
     - breaks CI
     - Every extracted netlist that a row simulates has its parallel fingers
       merged, and the CI wall time is recorded at each step with the
       longest runs named.
     - Not built yet for the further leaves: the drawn macro's
       configuration. The wall time of this step's CI run and its longest
       runs are in the README.
   * - M6
     - At a code that steers trim units, the tail drives the folding nodes
       after vbn falls: 3.80 V on the input pair at fast_hot.
     - breaks device_stress
     - pdhb lifts vbp before vbn falls, and XMN2K guards XMN2C.
     - Rows power_down_entry_track_63, power_down_entry_hold_63 and
       power_down_entry_hold_0.

6 Findings of the top-plate level step
======================================

Runs of the sfdr bench with an ADC array that holds the previous sample
(2 pF cap_cmim a side, joining through 100 ohm 5 ns after every hold edge,
extracted core) gave K6. The plan's section on the load and the top plates
was then rewritten and read once against the built netlists, which gave K7
to K11; nothing was simulated in that reading. The top plates now sample
against lev, a level that follows the input common mode, set by a source
follower from the midpoint of two 0.5 Mohm resistors on inp and inn, and
vcmi is gone. Each finding is listed below with its failing case, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K6
     - An array joining with the previous sample: with the plates sampled
       against vcmi, the single-ended 2.8 Vpp record gave 52.2 dB at
       fast_hot and the differential record at vdd/2 + 0.6 V 50.9 dB, with
       tp down to -0.41 V. At the flip a top plate follows its bottom
       plate's step from the input to the output at vocm.
     - breaks single_sfdr and the stated load
     - The top plates sample against lev, which follows the input common
       mode with a slope of 0.76 to 0.83 (README section 5), near the 0.85
       share of Cs in the top-plate node, so only the differential half of the step and the
       array's kick reach them. The stated load holds both kinds of array.
     - Rows single_sfdr and sfdr_array (the record with the previous-sample
       array, single-ended and differential, with their 80 dB stretch rows)
       and the eight previous-sample staircase rows at every corner; the
       planted fault level_fixed (lev following inn alone), which the row
       previous_single_low catches.
   * - K7
     - A switch to a level that follows the input, with its gate at vddl,
       changes its resistance and opening instant with the level.
     - breaks single_sfdr
     - The switches' gate is driven to sense, the follower's gate, and their
       source sits on lev, so their overdrive is the follower's Vgs whatever
       the level; the gate falls from p1eb, ahead of p1. Judged by the
       sampling-delay fit of failure note 8.4 against the vcmi switch, and
       the stress bench prints the top-plate switches' gate-to-bulk voltage
       (top_switch_vgb_v) beside the input switches' (switch_vgb_v).
     - ``make delay-fit`` (the single-ended record at slow_hot): the vcmi
       switch's delay moved by 0.0594 ns per volt of input (72.76 dB), the
       lev switch's by -0.0134 ns per volt (80.69 dB), README section 5;
       and the stress row at every corner, whose bench prints both
       gate-to-bulk figures. The single-ended record at slow_hot was run
       before the other rows.
   * - K8
     - At the flip a single-ended top sample starts its hold with tp near
       -0.1 V at fast_hot, and the array's join lands inside that dip.
     - breaks a row
     - lev removes the common part of the step; the plates in hold are
       printed.
     - plate_hold_min_v of the sfdr and array benches, with the array
       bench's previous-sample joins 1 ns before and 5 ns after the hold
       edge and 20 ns into hold.
   * - K9
     - A differential input at vdd/2 + 0.6 V has the single-ended top level
       on inp; under a level that follows the input, the pair's inputs in
       track rise toward their upper limit at slow_hot.
     - gives a false pass
     - Staircase rows at the edges of the differential common-mode range,
       and the plates in track printed: plate_track_max_v over the whole
       track, with the step at its start, and plate_track_end_max_v over
       its last 20 ns, the level the pair carries when the sample is taken.
     - Rows previous_cm_up_low, previous_cm_up_high, previous_cm_down_low
       and previous_cm_down_high at every corner. In the CI run the
       highest plate at the end of track was 1.50 V at slow_hot over every
       array row.
   * - K10
     - With an array that keeps the previous sample, the staircase's
       previous sample is the next level, so each join moves the output by
       about 0.1 V where the record moves it by 0.6 to 0.7 V.
     - gives a false pass
     - The array bench's previous-sample kind plays each level after its
       opposite (order=1) and joins the first two, the bottom and the top,
       1 ns before and 5 ns after the hold edge.
     - The previous-sample staircase rows at every corner.
   * - K11
     - An array on the ADC's own reference joins at its previous sample
       plus a common offset.
     - gives a false pass
     - The datasheet states that for either kind of array the common level
       at the join lies within vocm +- 0.5 V; the previous-sample rows add
       the offset (arrayshift) at both edges.
     - Rows previous_single_low and previous_single_high, previous_low and
       previous_high, and the common-mode rows, each at -0.5 and +0.5 V.
