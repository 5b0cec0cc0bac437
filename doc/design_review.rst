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
     - The stress bench at every corner, naming the worst device. The
       crossing ff, 3.6 V, -40 C is not run yet and is pending.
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
     - The noise bench at 125 C at every corner. The OTA's own share is not
       printed yet.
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
