.. ---------------------------------------------------------------------------
.. datasheet.rst                      Fujeta track-and-hold datasheet
.. ---------------------------------------------------------------------------

==========================================
Fujeta trimmed track-and-hold, datasheet
==========================================

1 Description
=============

Fujeta is a fully differential track-and-hold macro on IHP SG13G2 that
drives the 12-bit SAR ADC of a microcontroller at 1 MS/s. It runs from a
single 3.0 to 3.6 V supply over -40 to 125 C and uses sg13_hv MOS devices
only. A flip-around hold loop places each 2 pF cap_cmim sampling capacitor
across a PMOS-input folded-cascode OTA, so the held output equals the
sampled input without a capacitor ratio. The OTA offset is removed once in
production by a 6-bit current DAC that injects into the OTA folding nodes.
Its code is a static pin word, found by a binary search on the
shorted-input held output (section 5).

The clock's high phase tracks the input on the sampling capacitors'
bottom plates while the OTA outputs are shorted at the common mode. The
falling edge holds. The top-plate switch opens first and fixes the sampling
instant, and after a non-overlap gap each bottom plate is flipped onto the
OTA output of its own side. The top plates are sampled against a level that
follows the input common mode, so that the flip leaves them near the same
level whatever the input common mode, and an ADC array that joins the
outputs holding its previous sample keeps them above vss. The outputs therefore start every hold phase
from the common mode and settle to the held value well within the 400 ns
that the ADC waits.

A high level on the pd pin powers the macro down between conversion
bursts (section 6). The macro then draws leakage only, with the outputs at
vss, and it holds valid samples again within the wake-up time of section 4.

The macro contains no synthesised logic. The kit's standard cells are
1.2 V cells and the macro has only the 3.0 to 3.6 V supply, so the clock
generator and the trim decoder are hv transistor circuits, simulated with
the rest of the macro in ngspice. No OpenROAD flow applies to the macro.

2 Pins
======

The pins and their levels are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Level and function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - inp, inn
     - analog input
     - 3.2 Vpp differential full scale around a common mode of vdd/2, or
       2.8 Vpp single-ended on inp with inn at vdd/2 (section 3); each
       input has 0.5 Mohm to the node that sets the top plates' level, so
       1 Mohm lies between inp and inn
   * - outp, outn
     - analog output
     - held output around vocm (vdd/2), for 2 pF per side and the ADC's
       switched 2 pF capacitor array (section 3)
   * - clk
     - digital input
     - 1 MHz, vdd levels, high tracks and the falling edge holds
   * - iref
     - analog input
     - 10 uA forced into the macro from the system's reference; the system
       turns it off in power-down, and the macro takes it to vss if it
       stays on
   * - pd
     - digital input
     - vdd levels; high powers the macro down (section 6)
   * - trim5 to trim0
     - digital inputs
     - static offset-binary trim code, vdd levels; a high pin draws only
       leakage, in operation and in power-down (section 6)

3 Operating conditions
======================

Every figure of section 4 holds under the conditions below, at the corners
of section 4.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 125 C
   * - sample rate
     - 1 MS/s, 50 % duty cycle, clock edges of 1 ns through 100 ohm
   * - input source
     - 100 ohm per side
   * - differential input
     - 3.2 Vpp full scale, common mode vdd/2 - 0.6 V to vdd/2 + 0.6 V
   * - single-ended input
     - 2.8 Vpp on inp around vdd/2, with inn held at vdd/2 through at most
       100 ohm; the input common mode then runs from vdd/2 - 0.7 V to
       vdd/2 + 0.7 V
   * - load, fixed
     - 2 pF per side
   * - load, switched (the ADC's capacitor array), either kind
     - 2 pF per side joining through 100 ohm. It may join at any moment
       from the start of track (clock rising edge) to 20 ns after the hold
       edge, and must leave before the next start of track (the benches
       leave 450 ns after the hold edge). Its common level at the join lies
       within vocm - 0.5 V to vocm + 0.5 V.
   * - kind 1: array reset while apart
     - each side reset to any level within vocm - 0.5 V to vocm + 0.5 V,
       the two sides independently
   * - kind 2: array holding the previous sample
     - each side joins holding the output that it left with at the
       previous sample (the two sides opposite), plus a common offset of
       the ADC's reference from vocm within -0.5 V to +0.5 V, as a SAR
       array that samples on its bottom plates and is never reset does
   * - reference current
     - 10 uA in operation; off in power-down, which the power-down current
       of section 6 assumes
   * - power-down
     - pd high for any time, with the clock running or stopped; the
       samples are valid again from the wake-up time of section 4 after
       pd falls

4 Performance
=============

The figures below come from ``signoff run`` on signoff/fujeta.toml and
signoff/ota_core.toml in the CI run named in section 10. The corners are tt
(typical, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot (ss, 3.0 V,
125 C) and fast_hot (ff, 3.6 V, 125 C), the last three with the kit's
slow or fast resistors and capacitors. The OTA core is simulated from its
extracted layout and every other block from its schematic with estimated
wire loads. Limits are the specification's, except the own rows, whose
bounds are the datasheet's and are marked so.

The table comes from the CI run of commit e70dc4f, before the power-down
mode. The rows of the power-down mode, and the figures of the other rows
with it, come from the CI run of commit c8f99fe and are in section 6.2 and
in the README's results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst (corner)
     - View
   * - held error on a full-scale staircase, 8 levels
     - at most 5 mV
     - 0.625 mV
     - 0.911 mV (fast_hot)
     - extracted core
   * - settling error 400 ns after the hold edge, 3.2 Vpp step
     - at most 0.5 mV
     - 0.001 mV
     - 0.003 mV (slow_hot)
     - extracted core
   * - phase margin, differential hold loop
     - at least 60 deg
     - 81.4 deg
     - 80.7 deg (slow_cold)
     - extracted core
   * - phase margin, common-mode loop
     - at least 60 deg
     - 88.4 deg
     - 88.4 deg (slow_cold)
     - extracted core
   * - held-output noise, track plus hold, integrated from 1 kHz to 10 GHz,
       at 125 C (estimate from .noise)
     - at most 200 uV rms
     - 141.7 uV
     - 147.7 uV (fast_hot)
     - extracted core
   * - largest gate-source, gate-drain or drain-source voltage
     - at most 3.6 V, and at most 3.5 V (own row)
     - 3.172 V
     - 3.451 V (fast_hot)
     - extracted core
   * - start-up, 90 % supply to the first sample that stays within 5 mV,
       zero when that sample comes before the 90 % point
     - at most 20 us
     - 0 us (ready 8.0005 us into the 10 us ramp, at 2.64 V)
     - 0 us at every corner (ready at 8.0005 us)
     - extracted core
   * - SFDR, 64-sample record, 3.0 Vpp at 453.125 kHz
     - at least 66 dB (72 dB stretch)
     - 108.1 dB
     - 102.4 dB (fast_hot)
     - extracted core
   * - supply current at 1 MS/s
     - at most 0.8 mA
     - 0.377 mA
     - tt only
     - extracted core
   * - offset after trim, 20 mismatch samples
     - at most 0.6 mV
     - 0.001 to 0.402 mV
     - tt only
     - extracted core
   * - offset with the 27 C code held, 3.0/3.6 V and -40/125 C
     - at most 4 mV
     - 0.151 to 1.757 mV
     - tt only
     - extracted core
   * - trim code distance from the nearer end of the range
     - at least 1 code
     - 25 to 31 codes
     - tt only
     - extracted core
   * - trim step, codes 16 and 48 (own row)
     - 0.7 to 0.9 mV
     - 0.820 mV
     - tt only
     - extracted core
   * - trim span, code 63 less code 0 (own row)
     - at least 45 mV
     - 52.0 mV
     - tt only
     - extracted core
   * - model against transistors, largest difference on the SFDR record
     - at most 1 mV
     - 0.011 mV
     - tt only
     - model and extracted core
   * - held error, array reset to vocm - 0.5 V, both sides (own row)
     - at most 5 mV
     - 0.625 mV
     - 0.938 mV (fast_hot)
     - extracted core
   * - held error, array reset to vocm + 0.5 V, both sides (own row)
     - at most 5 mV
     - 0.625 mV
     - 0.912 mV (fast_hot)
     - extracted core
   * - held error, outp's array reset to vocm - 0.5 V and outn's to
       vocm + 0.5 V (own row)
     - at most 5 mV
     - 0.623 mV
     - 0.912 mV (fast_hot)
     - extracted core
   * - settling error 400 ns after the hold edge with the array joined, both
       arrays at vocm - 0.5 V (own row)
     - at most 0.5 mV
     - 0.010 mV
     - 0.015 mV (slow_hot)
     - extracted core
   * - held error, single-ended 2.8 Vpp staircase (own row)
     - at most 5 mV
     - 0.428 mV
     - 0.666 mV (fast_hot)
     - extracted core
   * - held error, single-ended, both arrays reset to vocm - 0.5 V (own row)
     - at most 5 mV
     - 0.430 mV
     - 0.677 mV (fast_hot)
     - extracted core
   * - held error, single-ended, both arrays reset to vocm + 0.5 V (own row)
     - at most 5 mV
     - 0.429 mV
     - 0.667 mV (fast_hot)
     - extracted core
   * - held error, single-ended, array holding the previous sample with a
       common offset of -0.5 V / +0.5 V (own rows)
     - at most 5 mV
     - 0.423 / 0.459 mV
     - 0.670 / 0.693 mV (fast_hot)
     - extracted core
   * - held error, differential at vdd/2, previous-sample array, offset
       -0.5 V / +0.5 V (own rows)
     - at most 5 mV
     - 0.616 / 0.652 mV
     - 0.918 / 0.929 mV (fast_hot)
     - extracted core
   * - held error, differential at vdd/2 + 0.6 V, previous-sample array,
       offset -0.5 V / +0.5 V (own rows)
     - at most 5 mV
     - 0.706 / 0.746 mV
     - 1.014 / 1.033 mV (fast_hot)
     - extracted core
   * - held error, differential at vdd/2 - 0.6 V, previous-sample array,
       offset -0.5 V / +0.5 V (own rows)
     - at most 5 mV
     - 0.710 / 0.706 mV
     - 1.024 / 0.995 mV (fast_hot)
     - extracted core
   * - SFDR, single-ended 2.8 Vpp record at 29/64 MHz with the
       previous-sample array (own row single_sfdr)
     - at least 66 dB (80 dB stretch)
     - 82.0 dB
     - 78.8 dB (slow_cold)
     - extracted core
   * - SFDR, differential 3.0 Vpp record with the previous-sample array
       (own row sfdr_array)
     - at least 66 dB (80 dB stretch)
     - 107.9 dB
     - 102.3 dB (fast_hot)
     - extracted core
   * - held error, single-ended, both arrays reset to vss, outside the
       stated load (stretch row, printed only)
     - none
     - 0.441 mV
     - 0.864 mV (slow_hot)
     - extracted core

Over every row of the stated load, the lowest top plate in hold was
-0.263 V, at slow_hot on the differential staircase at vdd/2 + 0.6 V with
the previous-sample array at -0.5 V of offset (held error 0.865 mV there).
At slow_hot it was -0.199 V on the differential staircase at vdd/2 and
-0.168 V on the single-ended one, with the same array and offset; at the
other corners it was -0.118 V (slow_cold), -0.079 V (fast_hot) and
-0.069 V (tt). The plan aims at -0.2 V, which slow_hot misses at the
common-mode edge; below about -0.3 V the top-plate switch and its drain
junction begin to conduct at 125 C. Over
the last 20 ns of track, where the sample is taken, the highest top plate
was 1.72 V (tt, single-ended) and 1.50 V at slow_hot, under the input
pair's upper limit of about 1.9 V there; the step at the start of track
takes a plate to 2.76 V for a few nanoseconds while the top-plate switch
is on. Both kinds of array and their common level and window are stated
in section 3. The single-ended record with the previous-sample array
stayed above 80 dB at tt, slow_hot (80.7 dB) and fast_hot (86.7 dB) but
gave 78.8 dB at slow_cold, below the 80 dB aim. The document Held error
against the input common mode gives the held error with the input common
mode moved from vdd/2 by up to 0.6 V either way at every corner, without
an array.

The OTA gives 117.5 uV of the 121.2 uV hold noise at tt and 125 C
(0.940 of its power), summed from ngspice's per-device output densities.
The sampling switch's gate-to-bulk voltage, which reaches the input plus
the supply while its channel shields the oxide, is 5.24 V at tt and
5.61 V at fast_hot; the top-plate switches' is 2.33 V at tt and at most
2.45 V (slow_cold). The specification asks for the first to be reported,
not bound.

5 Offset and trim
=================

5.1 Offset
----------

The 20 mismatch samples of the trim bench at tt gave offsets before trim
from -3.65 to +5.65 mV (mean 0.33 mV, standard deviation 2.27 mV) and
after trim from 0.001 to 0.402 mV in magnitude. With the 27 C code held,
the largest offset over 3.0 and 3.6 V and -40 and 125 C was 1.757 mV.
Each reading is taken 400 ns after the first hold edge of its run; a copy
of the bench that also read the third hold edge found the two within
5.3 uV over 60 readings of six samples (``signoff sim`` at tt).

.. image:: plots/trim_offsets.png

5.2 Trim code
-------------

The code is offset-binary on trim5 (most significant) to trim0. Code 32
(100000) injects nothing, each code above it raises outp - outn by one step
of 0.820 mV at tt, and each code below it lowers it by the same step. Code
0 gives -26.4 mV and code 63 gives +25.6 mV at tt (trim_step bench). The
unit current is mirrored from the OTA tail, so the step does not depend on
the bias current, but it grows with temperature as the input pair's
transconductance over current falls (0.71 mV at slow_cold and 1.01 mV at
slow_hot, section 9.2). A code found at 27 C therefore moves the offset at
the other temperatures, by the amounts of section 5.1.

.. image:: plots/trim_transfer.png

5.3 Trim flow
-------------

The code is found at 27 C and 3.3 V with the inputs shorted to the common
mode (vdd/2) and the clock running. A reading is the differential held
output, outp - outn, 400 ns after a hold edge, in mV. The search takes at
most seven readings:

1. Set code 32 and read. This reading is the offset before trim, and
   trim5 stays high if it is below zero.
2. For each bit from trim4 down to trim0, set the bits decided so far
   with this bit high and read. Keep the bit high if the reading is below
   zero.
3. The search has now bracketed the zero crossing between the code it
   ended on and the next code up. Read whichever of the two has not been
   read (at most one more reading).
4. Program the code of the smaller reading magnitude. Its reading is the
   offset after trim.

A reading of more than 100 mV in magnitude, a missing reading or one that
is not a number stops the flow with an error that names the code, because
the DAC spans about 25 mV either way and a larger reading comes from a
broken part or tester contact.

The flow is ``python3 -m fujeta.trim``. With ``--tester`` it asks a tester
for each reading over a line exchange on its standard input and output.

.. list-table::
   :header-rows: 1

   * - From
     - Line
     - Meaning
   * - trim command
     - ``measure code N``
     - set code N (0 to 63) and return the reading
   * - tester
     - a number, for example ``-1.638``
     - the reading in mV, one line
   * - trim command
     - ``trim N pins BBBBBB``
     - the code to program and its pins trim5 to trim0, then
       ``offset_before_mv``, ``offset_after_mv`` (signed), ``code``,
       ``step_mv`` and ``readings`` as ``name = value`` lines

On an error the command writes one line starting ``fujeta.trim: error:``
to its standard error, writes no result line, and exits with 1. With
``--model PARAMS --part-offset-mv X`` the same flow reads the model of
section 9 instead of a tester.

5.4 Trim over many parts on the model
-------------------------------------

``make trim-population`` trims 1,000 parts of the model at the tt
parameters (model/params/tt.txt, from ``make model-params`` at commit
5c82e36), with part offsets drawn (seed 1) from a normal distribution of
the mean and standard deviation of the 20 transistor offsets of the trim
bench (``signoff sim`` of the trim bench at tt on the circuits of commit
2e4fb47, extracted core; mean 0.33 mV, standard deviation 2.27 mV). Its
results are below. The model's step is linear and exact, so these figures
show the search and the step size, not the DAC's own nonlinearity, which
the transistor samples of section 5.1 include.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - parts
     - 1,000
   * - offset before trim, mean and standard deviation drawn from
     - 0.33 mV and 2.27 mV
   * - offset before trim, range of the drawn parts
     - -7.72 to +8.84 mV
   * - offset after trim, largest magnitude
     - 0.410 mV
   * - offset after trim, 99th percentile of magnitude
     - 0.406 mV
   * - offset after trim, mean and standard deviation
     - 0.010 mV and 0.238 mV
   * - parts above the 0.6 mV limit
     - 0
   * - parts whose code reached 0 or 63
     - 0
   * - codes used
     - 20
   * - most readings on one part
     - 6

Every part took six readings. The seventh is needed only when the search
ends at code 0, the one code of the final pair that no earlier reading
covers, and no part came near it. The run took 53 s
on this machine and writes the count of parts at each code to
build/trim_population/codes.csv.

6 Supply current and power-down
===============================

6.1 Supply current
------------------

The average supply current at 3.3 V, 27 C, typical process and 1 MS/s is
0.377 mA with a 3.0 Vpp input at 453.125 kHz, against the 0.8 mA limit.
Of it, about 43 uA runs in the top plates' level: the follower's 40 uA sink
and the 2.5 uA that lifts its gate. The reference current comes on top of
it. Each trim pin enters through two NMOS pass devices and a keeper, so a
high pin draws only leakage.

6.2 Power-down
--------------

With pd high, the macro forces its clock phases into hold and lifts vbp to
vdd at once, so the OTA's tail, its loads and the trim current sources stop
before the NMOS bias lines fall, whatever the trim code. About 50 ns later
it stops the switch rail, takes iref, the other bias lines and the outputs
to their off levels and cuts every divider from vdd. No device then holds
the full supply: the control runs on a quarter, half and three quarters of
vdd from a diode stack, and every off level that would put vdd across one
device goes through a two-device stack or to a mid-level. pd may rise at
any time, in track or in hold, with the clock running or stopped and at any
trim code. The system is expected to turn iref off; if it stays on, the
macro sinks it to vss.

The table below gives, at each corner, the average current in power-down
with the clock running at 1 MS/s, summed over vdd, clk, pd, the six trim
pins (all high) and both inputs (at the common mode), with iref off, and
the largest current into a high trim pin in operation and in power-down
(power_down bench, CI run of section 10, extracted core). A differential
input draws (inp - inn) / 1 Mohm through the top plates' level circuit in
operation and in power-down alike, which the table leaves out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-down current (limit 1 uA)
     - Current into a high trim pin (limit 10 nA)
   * - tt
     - 0.109 uA
     - 7.4 pA
   * - slow_cold
     - 0.016 uA
     - 8.6 pA
   * - slow_hot
     - 0.135 uA
     - 7.9 pA
   * - fast_hot
     - 0.364 uA
     - 6.2 pA

When pd falls, the rail and the bias restart, and a count holds the clock
in hold, the outputs at vocm and vcmfb at vbn until the second rising clk
edge after the count's reset ends, about 0.5 us after vddl is back. The
wakeup bench powers the macro down for 1.25 us, releases pd in the middle
of a track phase with a +1.6 V differential input, and reads every held
sample from the first hold edge after pd falls. The first sample within
5 mV of the input after which every sample stays there came 2.65 us after
pd fell at every corner (row wakeup, limit 5 us, CI run of section 10); the
first two samples fall within the count. The curve is in section 8.5.

Through the entry, with pd rising in the track phase that samples a
full-scale input or in its hold, the largest gate-source, gate-drain or
drain-source voltage of any device is 3.500 V at fast_hot, on the clock
gate's series device XMIN1N as wakingb falls, at codes 0, 32 and 63 (rows
power_down_entry_stress, power_down_entry_track_63,
power_down_entry_hold_63 and power_down_entry_hold_0, limit 3.6 V, CI run
of section 10). Runs of the same bench at codes 40 and 48, with the clock
stopped and with iref off, gave at most 3.505 V (``signoff sim``), and the
ten crossing corners gave at most 3.5999 V (document Crossing corners).
Through the wake-up the trim cascodes reach 3.570 V at fast_hot, within
the 3.6 V limit but above the datasheet's own 3.5 V margin (row
device_stress_margin, stress bench). At ff, tt and ss with fast passives at
3.6 V and -40 C the bias restart puts up to 3.623 V on the sampler's
top-plate gate driver and on the CMFB's hold switches, above the 3.6 V
limit (document Crossing corners).

7 Area
======

The OTA core with its trim cells is drawn, and its area comes from its
layout. The other blocks are schematics, and their areas are estimates.
``make area`` (``fujeta.area``) sums the drawn area of each device (w times
l of every MOS device, capacitor and resistor) of each block, and the
estimate multiplies these sums by a factor for each kind of device. The
transistor factor, 5.0, is the drawn core's area over its own device sum
(18,385 um2 over 3,677 um2). Capacitors (cap_cmim and the rail's MOS
reservoir) are taken at 1.3 times their area and resistors at 2.0 times,
for their spacing and contacts. These two factors are assumptions, not
measurements. The device sums and areas of the blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors (um2)
     - Capacitors (um2)
     - Resistors (um2)
     - Area (um2)
     - Source
   * - ota_core (with trim cells)
     - 3,677
     - 0
     - 0
     - 18,385
     - drawn layout
   * - sampler (with both bootstrapped switches and the top-plate level)
     - 587
     - 5,471
     - 231
     - 10,510
     - estimate
   * - switch_rail
     - 108
     - 28,000
     - 925
     - 38,790
     - estimate
   * - bias_gen
     - 405
     - 1,332
     - 267
     - 4,290
     - estimate
   * - trim_decoder
     - 44
     - 0
     - 0
     - 220
     - estimate
   * - clock_gen
     - 118
     - 413
     - 0
     - 1,130
     - estimate
   * - cmfb
     - 8
     - 467
     - 0
     - 650
     - estimate
   * - macro
     -
     -
     -
     - about 74,000 (0.074 mm2)
     - drawn core plus estimates

The switch rail's MOS reservoir (seven 400u/10u devices, 123 pF) takes half
of the macro. Its size is set by the rail's ripple budget.

8 Curves
========

Each plot below is drawn by ``make datasheet-plots`` (``fujeta.datasheet_plots``)
from the output folders of the CI run of commit 6950437 (section 10), and
names that run in its footer, except the wake-up of section 8.5, drawn by
the same module from the CI run of commit 2cebb10.

8.1 Held-output spectrum at tt
------------------------------

.. image:: plots/spectrum_tt.png

8.2 Settling of the full-scale step at tt
-----------------------------------------

.. image:: plots/settling_tt.png

8.3 Model against transistors at tt
-----------------------------------

.. image:: plots/model_agreement_tt.png

8.4 Layout of the OTA core
--------------------------

.. image:: ota_core_layout.png

8.5 Wake-up at the four corners
-------------------------------

.. image:: plots/wakeup.png

9 Model
=======

9.1 Equations
-------------

``model/fujeta.sv`` is a real-number SystemVerilog model for Icarus Verilog
(``iverilog -g2012``). Its ports are those of the macro without supply and
reference: ``inp``, ``inn``, ``outp`` and ``outn`` are ``real``, ``clk``
and ``pd`` are ``logic`` and ``trim`` is ``logic [5:0]``. On the falling
clock edge it samples x = inp - inn at the edge plus the aperture delay and
computes the held value

   v = gain x + cubic x^3 + offset + (code - 32) step

In hold the differential output moves from the common mode toward v with
the settling time constant, and in track it returns to the common mode
with the same constant. The outputs are vdd/2 plus and minus half the
differential output. An unknown clock, trim bit or input makes the held
value NaN until the next valid sample.

While the power-down pin pd is high, both outputs are at 0 V whatever the
clock, input and trim do, and no sample is taken. An unknown pd makes both
outputs NaN with a warning. When pd falls, both outputs stay at the common
mode for the wake-up time ``wakeup_us``, and hold edges whose sampling
instant lies before its end are ignored. From the first hold edge whose
sampling instant lies at or after its end, the model samples and settles as
above. A fall from an unknown pd leaves the outputs NaN until that first
sample.

9.2 Parameters
--------------

The model reads one parameter file a corner, named by its ``PARAMS``
string parameter or by ``+fujeta_params=FILE``. The files under
model/params are generated by ``make model-params`` from the model bench's
own transistor runs at each corner, on the extracted core. The model bench
measures gain, cubic term and offset from nine held levels over the full
scale, the aperture delay from two 4 mV/ns ramps through zero at the hold
edge, the settling time constant from the time at which a full-scale step
stays within 1 % of its final value, the trim step from codes 16 and
48, and the wake-up time from the wake_us that the wakeup bench prints.
The values are listed below, from ``signoff sim`` of the model bench at
the four corners on the circuits of commit 16b6fbf, written by
``fujeta.model_params`` as ``make model-params`` does. The specification
holds the agreement at tt only, where CI measures it again. The other
corners' agreement comes from that one run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain (V/V)
     - 0.999635
     - 0.999702
     - 0.999623
     - 0.999472
   * - cubic term (1/V2)
     - -8.4e-6
     - -9.8e-6
     - -15.4e-6
     - -14.2e-6
   * - offset (mV)
     - 0.005
     - 0.004
     - 0.004
     - 0.006
   * - settling time constant (ns)
     - 12.20
     - 12.80
     - 14.30
     - 11.84
   * - trim step (mV)
     - 0.820
     - 0.715
     - 1.010
     - 1.007
   * - aperture delay (ns)
     - -0.135
     - -0.034
     - -0.034
     - -0.172
   * - wake-up time (us)
     - 2.65
     - 2.65
     - 2.65
     - 2.65
   * - largest difference from the transistors on the SFDR record (mV)
     - 0.012
     - 0.011
     - 0.020
     - 0.013

The aperture delay is negative: the sample reflects the input 0.03 to
0.17 ns before the clock pin's 50 % point (0.4 to 0.6 ns before the clock
gate of the power-down mode added two inverters to the clock path), because the bottom plate lags
the input through the source and the bootstrapped switch by more than the
top-plate switch opens late. The time constant is an equivalent one. The
transistor output slews first and settles linearly later, and the model's
single exponential reaches the 1 % band at the same time.

9.3 Agreement
-------------

The model bench runs the SFDR bench's record on the transistors and the
model on the same record, and compares the 64 held samples. The largest
difference at tt is in section 4, and the plot in section 8.3 shows every
sample.

9.4 Long records on the model
-----------------------------

Records too long for transistor runs use the model. ``make model-records``
runs a 1,024-sample coherent spectrum and a 256-level full-scale staircase
on each corner's parameters. The document Model records holds its table,
and the figures are the model's, not the transistors'. The run for this
datasheet used the parameter files of section 9.2, and its results are
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR, 1,024 samples at 463/1024 MHz
     - INL, 256 levels
   * - tt
     - 106.5 dB
     - 0.014 mV (0.017 LSB)
   * - slow_cold
     - 105.2 dB
     - 0.016 mV (0.020 LSB)
   * - slow_hot
     - 101.3 dB
     - 0.025 mV (0.032 LSB)
   * - fast_hot
     - 102.0 dB
     - 0.023 mV (0.029 LSB)

Every corner meets the specification's 66 dB and its 72 dB stretch, and
the 0.5 LSB bound of INL that this datasheet sets for a 12-bit converter.
The model holds only a cubic term, so these records show the cubic term's
effect over a long record and the full scale. Distortion that the cubic
term does not describe is in the transistor SFDR of section 4 only.

10 Runs
=======

The figures of this datasheet come from the runs below. The layout of the
CI run is that of this datasheet's commit, and so are its circuits and
benches except the trim pins' input stage and the benches' start, which
changed after it (the failure log's note 4.9). The other runs name the
circuits that they ran on.

.. list-table::
   :header-rows: 1

   * - Run
     - View
     - Sections
   * - ``.ci/run`` on a fresh clone of commit e70dc4f, 2026-12-26, which
       calls ``signoff run`` on signoff/ota_core.toml and
       signoff/fujeta.toml (23 minutes 53 seconds on 8 cores)
     - extracted core, other blocks schematic, and the model in the model
       bench
     - 4, 5.1, 5.2, 6, 9.3
   * - ``.ci/run`` on a fresh clone of commit 6950437, 2026-12-26, whose
       rows gave the same figures as that of e70dc4f
     - extracted core, other blocks schematic, and the model in the model
       bench
     - 8.1 to 8.3
   * - ``make cm-table`` at commit 5c82e36, named in the document Held error
       against the input common mode
     - extracted core, other blocks schematic
     - 3, 4
   * - ``signoff sim`` of the model bench at the four corners on the
       circuits of commit 16b6fbf, written into model/params by
       ``fujeta.model_params``
     - extracted core, other blocks schematic
     - 9.2
   * - ``make model-records`` on the parameter files of 9.2
     - model
     - 9.4
   * - ``make trim-population`` at commit 5c82e36, on the trim bench's
       offsets from ``signoff sim`` at tt on the circuits of commit 2e4fb47,
       which the CI run's trim row reproduced sample for sample
     - model
     - 5.4
   * - ``signoff sim`` at tt of a copy of the trim bench that also read the
       third hold edge, six mismatch samples, on the circuits of commit
       5c82e36
     - extracted core, other blocks schematic
     - 5.1
   * - ``.ci/run`` on a fresh clone of commit 2cebb10, 2026-12-26, with the
       power-down mode and trapezoidal integration, which ended in SIGNOFF
       FAIL on the stability and SFDR benches at slow_cold (README,
       section 3)
     - extracted core, other blocks schematic
     - 8.5
   * - ``.ci/run`` on a fresh clone of commit c8f99fe, 2026-12-26, with the
       power-down entry as built, which ended in SIGNOFF FAIL as one trim
       reading found no operating point (README, section 3)
     - extracted core, other blocks schematic
     - 4 (power-down rows), 6
   * - ``signoff sim`` of the stress_pd bench at the four corners with the
       clock stopped, iref off and at codes 40 and 48, on the circuits of
       commit e4604a8, and ``make crossings`` at commit 6a08696
     - extracted core, other blocks schematic
     - 6.2
   * - ``make area`` and ``make layout-plot``
     - schematic device sums and drawn layout
     - 7, 8.4

The results of the CI run are also in the README's results table, with
the planted faults that it caught.
