# Fujeta

Fujeta is a trimmed, fully differential track-and-hold macro on IHP SG13G2
that drives the 12-bit SAR ADC of a microcontroller at 1 MS/s. It runs from
3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS only. A flip-around hold loop
places each 2 pF cap_cmim sampling capacitor across a PMOS-input
folded-cascode OTA, so the held output equals the sampled input without a
capacitor ratio. The OTA offset is removed in production by a 6-bit current
DAC that injects into the OTA folding nodes, with its code found by a binary
search on the shorted-input held output.

The datasheet (doc/datasheet.rst) is the document for integrators: pins,
operating conditions, results, the trim flow, area, the real-number model
and the main curves.

## 1 Block diagram

```
          clk --> clock_gen (on vddl) --> p1eb  p1  p2 (and complements)
                                          |     |   |
 inp --> bootstrap_switch(p1) --> Cs+ (2 pF) --+--------------+
                                  top plate    +- gtop - lev  | p2 flips Cs+ bottom plate to outp
 inn --> bootstrap_switch(p1) --> Cs- (2 pF) --+--------------+
                                               v              v
                           ota_core (folded cascode + trim cells) --> outp, outn --> 2 pF each
                                  ^ sel/dump       ^ vcmfb     +-- p1 reset switch outp-outn
                    trim5..0 --> trim_decoder      cmfb (switched-capacitor, vocm)
                    iref --> bias_gen --> vbp vbpc vbn vbnc vocm
                    inp, inn --> 0.5 Mohm each --> source follower (sampler) --> lev, follows the input common mode
                    vdd --> switch_rail --> vddl (vdd - 0.27 V) for every switching circuit
                                 ^ sense, joined to vddl
                    pd --> power_down --> waking (clock gate, outputs to vocm), pdd (rail, bias and outputs off)
```

The pins are listed below.

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | analog in | 3.2 Vpp differential full scale, common mode vdd/2 +-0.6 V; or 2.8 Vpp single-ended on inp with inn at vdd/2; 0.5 Mohm from each to the top plates' level circuit |
| outp, outn | analog out | held output, common mode vdd/2, 2 pF load per side and the ADC's switched 2 pF array, reset while apart or holding the previous sample (section 5) |
| clk | digital in | 1 MHz, vdd levels, high tracks, the falling edge holds |
| iref | analog in | 10 uA forced into the macro; the system turns it off in power-down, and the macro takes it to vss if it stays on |
| pd | digital in | vdd levels, high powers the macro down (section 6) |
| trim5..trim0 | digital in | static offset-binary trim code, vdd levels, 32 injects nothing; a high pin draws only leakage, in operation and in power-down (row trim_pin_current) |

Each block is one hand-written subcircuit in `spice/`. The top level
`spice/fujeta.spice` connects them, and `spice/sampler.spice` holds the
sampling capacitors with their input, top-plate, flip and reset switches
and the level that the top plates sample against.
`spice/ota_core.spice` holds the OTA together with the trim DAC's unit
current sources, cascodes and steering switches, so that the trim units are
drawn among the tail units. `spice/trim_decoder.spice` holds the decoder and
its pins' input stage. The rail's feedback divider has its top on the port
sense, so that the rail's loop can be opened in a testbench.
`spice/power_down.spice` holds the power-down control: a diode stack that
sets the mid-levels vq1, vmid and vq3 of vdd, the pd input and its delayed
copy, the level vgin that gates the pins' pass devices and supplies the trim
decoder, the cut level of the dividers from vdd, and the wake-up count.

The macro has no synthesised logic. The kit's standard cells are 1.2 V
cells and the macro has only the 3.0 to 3.6 V supply, so the clock
generator and the trim decoder are hv transistor circuits in SPICE, and no
OpenROAD flow applies.

`model/fujeta.sv` is a real-number SystemVerilog model of the macro for
Icarus Verilog, with one parameter file a corner under `model/params`,
generated from the model bench's transistor runs. `python3 -m fujeta.trim`
is the production trim procedure, which reads a tester over a line
exchange or reads the model. The datasheet describes both.

The model has the macro's power-down pin `pd`. While pd is high, both
outputs are at 0 V and no sample is taken. An unknown pd makes both outputs
unknown and the run prints a warning. When pd falls, both outputs stay at
the common mode for the wake-up time `wakeup_us` of the parameter file, and
the first hold edge whose sampling instant lies at or after its end takes
the first sample. A fall from an unknown pd leaves the outputs unknown
until that sample.

## 2 Drawn core

The OTA core with its trim current cells and steering switches is drawn by
`layout/ota_core.py`, a KLayout script that places the kit's SG13_dev PCells
one at a time and joins them with hand-placed wires. `make layout` writes
`build/gds/ota_core.gds`, and `make layout-plot` draws the picture below
with `layout/plot.py`.

![Drawn OTA core](doc/ota_core_layout.png)

The core measures 120.3 um by 152.9 um (18,385 um2 as signoff reports it).
Its matching is listed below.

| Devices | Arrangement |
|---|---|
| input pair XMINP, XMINN | common-centroid, ABBA over BAAB in finger pairs that share a drain, dummy fingers at both row ends and a row of dummies above and below, own NWell on tail |
| tail XMT, XMTC and trim units XMS0 to XMSX | eight rows of 1.6u/1u fingers with dummies; XMS4 once in every row, XMS3 and XMS2 mirrored about the centre, XMS1 at the centre, XMS0 and XMSX at the ends of the middle row |
| folding sources XMBP1 to XMBN4 | one side a row in the order foldp, foldn, foldn, foldp, the common-mode quarters in mirrored places, dummies at the ends |
| loads XMLP, XMLN | interleaved in PNNP groups |
| load cascodes and NMOS cascodes | cross-quads with the dummies on the outputs |

Every row has its own substrate or well tie. Rails are 2 um wide, lines
that carry the tail, folding or output currents 0.5 to 0.6 um, and bias and
select lines 0.36 um, so that no line carries more than 0.5 mA per um.

The checks of the drawn core are listed below, with the results of the CI
run named in section 3. The per-net capacitances are sums of the wiring
capacitors of Magic's extracted netlist from the same layout.

| Check | Tool | Result |
|---|---|---|
| DRC, the kit's KLayout deck | signoff | 0 errors |
| LVS against `spice/ota_core.spice` | signoff (Magic and netgen) | match |
| capacitance extraction | signoff (Magic) | 1,575 fF of wiring capacitance; foldp 118.6 fF, foldn 116.4 fF |
| LU.b, N+ outside a well within 20 um of a substrate tie | `fujeta.layout_rules` | worst 9.9 um |
| wide-metal spacing, Metal1 to Metal4 | `fujeta.layout_rules` | no violation; least spacing beside a wide line 0.63 um (Metal1), 0.40 um (Metal2), 0.44 um (Metal3) |

Magic writes each of the core's 629 fingers as a device. `make extract`
merges each group of parallel fingers into one device with ng and summed
junction areas, keeps all 407 wiring capacitors, and leaves out the five
dummies whose four terminals sit on one net. The rows simulate that
netlist, which signoff holds to LVS and to Magic's capacitance. On the
function bench at tt it ran 1.4 times as long as the schematic core (97 s
against 69.5 s), where Magic's own netlist ran 5.8 times as long (403 s).
These timings come from single `signoff sim` runs on this machine, described
in the failure log (note 6.3).

## 3 Results

The figures below come from the CI run named here, and the limits are the
specification's. In signoff/fujeta.toml the OTA core is simulated from its
extracted layout (Magic's capacitance-only extraction with parallel fingers
merged, section 2), and every other block from its schematic with
estimated wire loads. signoff's own tables label these rows "schematic",
because blocks other than the core have no layout. The row
settling_extracted of signoff/ota_core.toml uses the same extracted core.
The noise figure is an estimate from `.noise`, because ngspice has no
periodic noise analysis.

Run: `signoff run` on signoff/ota_core.toml and on signoff/fujeta.toml,
called by `make test` in `.ci/run` on a fresh clone of commit e70dc4f,
2026-12-26, before the power-down mode. The circuits have since gained the
power-down devices, the trim pins' pass devices and the benches' start
switches, and the table after this one gives the figures of the CI run of
commit c8f99fe with them. "tt" is the typical corner at 3.3 V and 27 C;
"worst" is the worst of the four corners tt, slow_cold, slow_hot and
fast_hot of the specification, where the row runs at all four.

| Figure | Limit | View | tt | Worst (corner) |
|---|---|---|---|---|
| held error, full-scale staircase, 8 levels | at most 5 mV | extracted core | 0.625 mV | 0.911 mV (fast_hot) |
| settling error 400 ns after the hold edge, 3.2 Vpp step | at most 0.5 mV | extracted core | 0.001 mV | 0.003 mV (slow_hot) |
| settling error, signoff/ota_core.toml (settling_extracted) | at most 0.5 mV | extracted core | 0.001 mV | 0.003 mV (slow_hot) |
| phase margin, differential hold loop | at least 60 deg | extracted core | 81.4 deg | 80.7 deg (slow_cold) |
| phase margin, common-mode loop | at least 60 deg | extracted core | 88.4 deg | 88.4 deg (slow_cold) |
| held-output noise, track plus hold, integrated from 1 kHz to 10 GHz, at 125 C (estimate from .noise) | at most 200 uV rms | extracted core | 141.7 uV (track 73.3, hold 121.2) | 147.7 uV (fast_hot) |
| OTA's part of the hold noise at 125 C (own figure, no limit) | | extracted core | 117.5 uV, 0.940 of the hold noise power | |
| device stress, largest gate-source, gate-drain or drain-source | at most 3.6 V, and 3.5 V (own row device_stress_margin) | extracted core | 3.172 V (xswp.xmclmp, gate-drain) | 3.451 V (fast_hot, xswp.xmclmp, gate-drain) |
| sampling switch gate to bulk (own figure, no limit) | | extracted core | 5.24 V | 5.61 V (fast_hot) |
| top-plate switch gate to bulk (own figure, no limit) | | extracted core | 2.33 V | 2.45 V (slow_cold) |
| start-up, 90 % supply to the first sample that stays within 5 mV, zero before the 90 % point | at most 20 us | extracted core | 0 us (ready 8.0005 us into the 10 us ramp, at 2.64 V) | 0 us at every corner (ready at 8.0005 us) |
| SFDR, 64-sample coherent record, 3.0 Vpp at 29/64 MHz | at least 66 dB (stretch 72) | extracted core | 108.1 dB | 102.4 dB (fast_hot) |
| average supply current at 1 MS/s | at most 0.8 mA | extracted core | 0.377 mA | tt only |
| offset after the trim search, 20 mismatch samples | at most 0.6 mV | extracted core | 0.001 to 0.402 mV | tt only |
| offset with the 27 C code held at 3.0/3.6 V and -40/125 C | at most 4 mV | extracted core | 0.151 to 1.757 mV | tt only |
| trim code distance from the nearer end | at least 1 | extracted core | 25 to 31 codes | tt only |
| offset before trim, 20 mismatch samples | | extracted core | -3.65 to +5.65 mV | |
| trim step at the held output, from each search | | extracted core | 0.798 to 0.845 mV | |
| trim step from codes 16 and 48, no mismatch (own row) | 0.7 to 0.9 mV | extracted core | 0.820 mV | tt only |
| trim span, code 63 less code 0, no mismatch (own row) | at least 45 mV | extracted core | 52.0 mV | tt only |
| vdd - vddl, clock stopped 3 us, then running (own rows) | 0.2 to 0.35 V | extracted core | 0.266 to 0.298 V | 0.236 V (slow_hot) to 0.320 V (fast_hot) |
| switch_rail phase margin, clock stopped (own row) | at least 60 deg | extracted core | 81.2 deg | 77.3 deg (slow_cold) |
| switch_rail phase margin, running clock's average load (own row) | at least 60 deg | extracted core | 77.9 deg | 71.8 deg (slow_cold) |
| largest vddl dip after a clock edge (own figure, no limit) | | extracted core | 31.7 mV | 37.2 mV (fast_hot) |
| model against transistors, largest difference on the 64 samples of the SFDR record | at most 1 mV | model and extracted core | 0.011 mV | tt only |
| held error, array reset to vocm - 0.5 V, both sides (own row array_low) | at most 5 mV | extracted core | 0.625 mV | 0.938 mV (fast_hot) |
| held error, array reset to vocm + 0.5 V, both sides (own row array_high) | at most 5 mV | extracted core | 0.625 mV | 0.912 mV (fast_hot) |
| held error, outp's array at vocm - 0.5 V, outn's at vocm + 0.5 V (own row array_split) | at most 5 mV | extracted core | 0.623 mV | 0.912 mV (fast_hot) |
| settling error 400 ns after the hold edge, array joined at vocm - 0.5 V (own row array_settling) | at most 0.5 mV | extracted core | 0.010 mV | 0.015 mV (slow_hot) |
| held error, single-ended 2.8 Vpp staircase (own row single_function) | at most 5 mV | extracted core | 0.428 mV | 0.666 mV (fast_hot) |
| held error, single-ended, both arrays reset to vocm - 0.5 V (own row single_array_low) | at most 5 mV | extracted core | 0.430 mV | 0.677 mV (fast_hot) |
| held error, single-ended, both arrays reset to vocm + 0.5 V (own row single_array_high) | at most 5 mV | extracted core | 0.429 mV | 0.667 mV (fast_hot) |
| held error, single-ended, previous-sample array, offset -0.5 V (own row previous_single_low) | at most 5 mV | extracted core | 0.423 mV | 0.670 mV (fast_hot) |
| the same, offset +0.5 V (own row previous_single_high) | at most 5 mV | extracted core | 0.459 mV | 0.693 mV (fast_hot) |
| held error, differential at vdd/2, previous-sample array, offset -0.5 V (own row previous_low) | at most 5 mV | extracted core | 0.616 mV | 0.918 mV (fast_hot) |
| the same, offset +0.5 V (own row previous_high) | at most 5 mV | extracted core | 0.652 mV | 0.929 mV (fast_hot) |
| held error, differential at vdd/2 + 0.6 V, previous-sample array, offset -0.5 V (own row previous_cm_up_low) | at most 5 mV | extracted core | 0.706 mV | 1.014 mV (fast_hot) |
| the same, offset +0.5 V (own row previous_cm_up_high) | at most 5 mV | extracted core | 0.746 mV | 1.033 mV (fast_hot) |
| held error, differential at vdd/2 - 0.6 V, previous-sample array, offset -0.5 V (own row previous_cm_down_low) | at most 5 mV | extracted core | 0.710 mV | 1.024 mV (fast_hot) |
| the same, offset +0.5 V (own row previous_cm_down_high) | at most 5 mV | extracted core | 0.706 mV | 0.995 mV (fast_hot) |
| SFDR, single-ended 2.8 Vpp record at 29/64 MHz, previous-sample array (own row single_sfdr) | at least 66 dB (stretch 80) | extracted core | 82.0 dB | 78.8 dB (slow_cold) |
| SFDR, differential 3.0 Vpp record, previous-sample array (own row sfdr_array) | at least 66 dB (stretch 80) | extracted core | 107.9 dB | 102.3 dB (fast_hot) |
| lowest top plate in hold over the stated-load rows (own figure, aim above -0.2 V) | | extracted core | -0.069 V | -0.263 V (slow_hot, previous_cm_up_low) |
| highest top plate over the last 20 ns of track over those rows (own figure, aim below about 1.9 V) | | extracted core | 1.72 V | 1.72 V (tt); 1.50 V at slow_hot |
| held error, single-ended, both arrays at vss, joins 20 ns into hold (stretch row array_vss, outside the stated load) | printed only | extracted core | 0.441 mV | 0.864 mV (slow_hot) |

The rail's loop bench connects the blocks itself, with the rail's sense
port apart, and uses the same extracted core. Each trim sample took 10
readings of one clock period (10.5 us of simulated time). The offsets
before trim differ from those of the schematic core because the extracted
core's devices draw their own mismatch. The model bench measured the
model's parameters at tt from its own transistor runs, listed in the
datasheet. The stretch rows met at every corner but single_sfdr_stretch,
78.8 dB at slow_cold against its 80 dB; a stretch row gates nothing. The
lowest top plate in hold missed the plan's -0.2 V aim at slow_hot only, on
the common-mode edge with the previous-sample array (datasheet, section 4).
Both misses stand in signoff/pending as aims not yet met.
The verdict of signoff/fujeta.toml was SIGNOFF PASS, and that of
signoff/ota_core.toml SIGNOFF PASS. All planted faults were caught: the
crossed flip switches by the function row, the extra trim unit by the
trim-code test, the swapped trim select lines by the trim_step row, the
top-plate level tied to inn alone by the previous_single_low row, and the
layout fault by LVS.

The CI run of commit c8f99fe (`.ci/run` on a fresh clone, 2026-12-26) ran
every row with the power-down mode and its entry as now built (failure
log, note 9.12). It ended in SIGNOFF FAIL with its spec check in error.
The trim bench's reading of mismatch sample 11 at 3.6 V and -40 C found no
operating point, which left offset_after_trim, offset_drift and trim_range
without a value (note 5.12), and device_stress_margin missed at fast_hot
(pending, note 9.8). Every other row met, signoff/ota_core.toml gave
SIGNOFF PASS, and the five planted faults were all caught, the power-down
fault clock_gate_open by power_down_entry_stress. The next commit reads
such a reading again with the operating point from the pseudo-transient,
and the trim rows in the table below come from `signoff sim` of the trim
bench at tt on it. Every figure is on the extracted core.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| current in power-down, clock running, vdd and every input pin but iref (own row power_down_current) | at most 1 uA | 0.109 uA | 0.364 uA (fast_hot) |
| current into a high trim pin, in operation and in power-down (own row trim_pin_current) | at most 10 nA | 0.007 nA | 0.009 nA (slow_cold) |
| wake-up, pd falling to the first good held sample, +1.6 V input (own row wakeup) | at most 5 us | 2.65 us | 2.65 us at every corner |
| device stress through pd rising in the track of a +1.6 V sample, code 32 (own row power_down_entry_stress) | at most 3.6 V | 3.218 V | 3.484 V (fast_hot, wake-up count XMBS1) |
| the same at code 63 (own row power_down_entry_track_63) | at most 3.6 V | 3.217 V | 3.484 V (fast_hot) |
| pd rising in the hold of that sample, code 63 (own row power_down_entry_hold_63) | at most 3.6 V | 3.283 V | 3.500 V (fast_hot, clock gate XMIN1N) |
| pd rising in the hold of a -1.6 V sample, code 0 (own row power_down_entry_hold_0) | at most 3.6 V | 3.283 V | 3.500 V (fast_hot, clock gate XMIN1N) |
| device stress, stress bench with pd in track and hold and the wake-up | at most 3.6 V, and 3.5 V (own row device_stress_margin) | 3.283 V | 3.570 V (fast_hot, trim cascode XMC1, drain-source, 0.68 us after pd falls) |
| start-up, 90 % supply to the first sample that stays within 5 mV | at most 20 us | 2.0 us (ready at 11.0005 us) | 3.0 us (slow_cold and slow_hot) |
| held error, full-scale staircase | at most 5 mV | 0.625 mV | 0.911 mV (fast_hot) |
| phase margin, differential and common-mode hold loops | at least 60 deg | 81.4, 88.3 deg | 80.7 deg (slow_cold), 88.3 deg (fast_hot) |
| held-output noise, track plus hold, integrated from 1 kHz to 10 GHz, at 125 C (estimate from .noise) | at most 200 uV rms | 141.5 uV | 147.5 uV (fast_hot) |
| SFDR, 64-sample record, 3.0 Vpp | at least 66 dB | 108.4 dB | 102.7 dB (fast_hot) |
| average supply current at 1 MS/s | at most 0.8 mA | 0.377 mA | tt only |
| vdd - vddl (own rows rail_drop_low and rail_drop_high) | 0.2 to 0.35 V | 0.277 to 0.310 V | 0.247 V (slow_hot) to 0.333 V (fast_hot) |
| switch_rail phase margin, stopped and running (own rows) | at least 60 deg | 83.7, 81.0 deg | 81.1, 76.5 deg (slow_cold) |
| offset after the trim search, 20 mismatch samples (`signoff sim`, commit ead1780) | at most 0.6 mV | 0.018 to 0.430 mV | tt only |
| offset with the 27 C code held at 3.0/3.6 V and -40/125 C (the same run) | at most 4 mV | 0.160 to 1.632 mV | tt only |
| model against transistors on the SFDR record | at most 1 mV | 0.011 mV | tt only |

The start-up takes one clock period longer than before the entry of note
9.12 at tt, slow_cold and slow_hot. While the supply ramps, pdhb lags vdd
until the control's levels are up, and XMPDF holds vbp near vdd, so the
first good sample comes one period later.

## 4 Crossing corners

`make crossings` runs each block's shortest bench once at ten corners
outside the specification's four: ff at 3.0 V and 125 C, ff, tt and ss at
3.6 V and -40 C, tt and ss at 3.6 V and 125 C, and ss with fast passives and
ff with slow passives, each at 3.0 and 3.6 V. It runs from
crossings/crossings.toml, outside signoff/, so CI does not run it. The
document Crossing corners holds every figure of its run at commit 6a08696,
with the power-down mode. Power-down entry (the stress_pd rows at codes 32,
63 and 0) stayed within 3.6 V at all ten corners, at most 3.5999 V with ss
and fast passives at 3.6 V and -40 C. The run missed in two places, both
in signoff/pending. The stress bench's wake-up gave up to 3.623 V at ff, tt
and ss with fast passives at 3.6 V and -40 C, against device_stress's 3.6 V
(failure log, note 9.13), and the rail's loop bench found no operating
point at ss, 3.6 V and -40 C (note 9.14). The stress bench also missed the
own 3.5 V row device_stress_margin at seven of the ten corners, as it does
at fast_hot. The rail's largest drop was
0.347 V with ff at 3.6 V and -40 C, against 0.35 V.

## 5 The ADC's array, the top plates and single-ended input

The ADC's capacitor array is a 2 pF load per side that joins the outputs
through 100 ohm when the ADC samples them. Two kinds are the stated load
(datasheet, section 3): an array reset while apart to its own level, and an
array that holds the previous sample, as a SAR array that samples on its
bottom plates and is never reset does: each side joins with the output it
left with one sample earlier, the two sides opposite. For either kind the
common level at the join lies within vocm +-0.5 V, and the array may join
at any moment from the start of track to 20 ns into hold.

The top plates are sampled against lev, a level that follows the input
common mode (spice/sampler.spice). Two 0.5 Mohm resistors from inp and inn
meet at sense, a 2.5 uA source lifts sense above their midpoint, and a
source follower with a 40 uA sink puts lev one Vgs below sense. lev follows
the input common mode with a slope of 0.76 (slow_cold) to 0.83 (fast_hot),
near the 0.85 share of Cs in the top-plate node, and sits at 0.94 V
(slow_hot) to 1.18 V (slow_cold) with the input at vdd/2 (`signoff sim` of a
copy of the function bench that printed lev 10 ns before the first sampled
level's hold edge, input common mode at vdd/2 - 0.6, vdd/2 and vdd/2 + 0.6 V,
four corners, circuits of commit 3b20d4a, extracted core), so at the flip
most of the common part of the bottom plates' step cancels, and the plates stay above vss when an array
joins with the previous sample. The top-plate switches have their source on
lev and their gate driven to sense, so their overdrive is the follower's
Vgs and their resistance and opening instant do not move with the level;
the gate falls from p1eb, ahead of p1. The fixed level vcmi and its 0.1 mA
diode are gone. The two resistors load the inputs with 1 Mohm between inp
and inn, which takes 0.16 mV from each input through 100 ohm at full scale.

The sampling-delay fit of failure note 8.4 (`make delay-fit`: the
single-ended 2.8 Vpp record at slow_hot) compares the two switches. On the
vcmi switch (the circuits of commit 8e949bb) the record gave 72.76 dB, a
delay of 1.639 ns that moved by 0.0594 ns per volt of input, and 0.195 mV
of residual; on the lev switch (commit 5c82e36) 80.69 dB, 0.570 ns,
-0.0134 ns per volt and 0.088 mV, and with the previous-sample array
joined 80.69 dB and the same fit to the third digit (`signoff sim` of the
sfdr bench, extracted core). The lowest top plate over that record was
+0.167 V without the array and -0.082 V with it, and the highest at the
end of track 1.47 V.

The array bench (benches/array.sp) runs the function bench's 8-level
staircase with an array on each output. The reset kind joins once a period
at a moment that steps through the window (500, 250, 100, 20 and 1 ns
before the hold edge, at it, and 5 and 20 ns after it). The previous-sample
kind (previous=1) plays each level after its opposite (order=1), so every
join moves the output by close to the full scale, adds the common offset
arrayshift, and joins its bottom and top levels 1 ns before and 5 ns after
the hold edge and the others 20 ns into hold. The bench prints the held
error, the settling error of the last level 400 ns after its hold edge
with the array still joined, the lowest top plate in hold
(plate_hold_min_v), the highest in track (plate_track_max_v, with the step
at the start of track) and the highest over the last 20 ns of track
(plate_track_end_max_v, the level the pair's inputs carry when the sample
is taken). The sfdr bench takes the previous-sample array as an option
(array=1, joining 5 ns into every hold) and prints the same plate figures
over its record.

The own rows at every corner are, for the reset kind, array_low,
array_high, array_split and array_settling (differential) and
single_array_low and single_array_high; for the previous-sample kind,
previous_single_low and previous_single_high (single-ended),
previous_low and previous_high (differential at vdd/2) and
previous_cm_up_low, previous_cm_up_high, previous_cm_down_low and
previous_cm_down_high (differential at vdd/2 +-0.6 V), each with the
common offset at -0.5 and +0.5 V, all at most 5 mV; and the records
single_sfdr (single-ended) and sfdr_array (differential) with the
previous-sample array, at least 66 dB, with 80 dB stretch rows. array_vss
prints the single-ended staircase with both arrays reset to vss, outside
the stated load.

Single-ended use drives inp with 2.8 Vpp around vdd/2 and holds inn at
vdd/2, which stays inside the supply at 3.0 V and at 3.6 V. The own rows
single_function (the staircase) and the single-ended array and record rows
run at every corner, and each bench prints the input common mode that it
covered.

`make cm-table` runs the function bench with the input common mode moved
from vdd/2 by -0.6 to +0.6 V at the four corners, differential and
single-ended, and writes the document Held error against the input common
mode, which the datasheet cites. In its run at commit 5c82e36 the
differential staircase held within 0.52 to 1.02 mV at every shift and
corner; the 1 Mohm between the inputs adds a gain error of about 2e-4
(the model bench's gain at tt went from 0.99981 to 0.99963, `make
model-params`), 0.3 mV at full scale, to the 0.33 to 0.61 mV of the vcmi circuits (run at
commit 277615c). The single-ended one, outside its stated use once the
reference moves, passed at -0.3 V and +0.3 V at every corner and missed at
-0.6 V at slow_hot (9.9 mV) and at +0.6 V at every corner, where inp runs
beyond a rail or to within 0.1 V of vdd.

## 6 Power-down

A high level on pd powers the macro down between conversion bursts. The
system turns iref off in power-down; if it stays on, the macro takes it to
vss. The control sits in `spice/power_down.spice` and runs on mid-levels of
vdd, because vddl is at vss in power-down:

- A stack of four diode-connected PMOS devices, each in its own well, sets
  vq1, vmid and vq3 at a quarter, half and three quarters of vdd, with
  2 nA at slow_cold and 0.18 uA at fast_hot (ngspice op of the stack alone).
- pd enters through an NMOS gated by vq3 (pdl) and a 200 kohm, 0.5 pF delay
  (pdd, about 50 ns).
- pdl resets the wake-up count at once. Its output waking holds the clock
  generator's first gate in hold whatever clk does, so each bootstrapped
  gate discharges through its own hold path.
- pdl also pulls pdhb from vdd to a threshold above vq1, and pdhb lifts vbp
  to vdd through XMPDF within about 10 ns. The tail, the loads and the trim
  units stop before the NMOS bias lines fall, so no current is left to
  drive the folding nodes up at any trim code. XMN2K, in series above the
  cascode XMN2C of vbp's bias branch, keeps that cascode off the full
  supply once vbp is at vdd.
- pdd then stops the rail's loop, pulls vddl and iref to vss, the outputs and
  vcmfb to vss, cuts the dividers from vdd through two-device stacks gated
  by hcut and vmid, and holds vbpc near vmid.
- vgin follows vddl in operation and sits a threshold below vq3 in
  power-down. It gates the clock and trim pins' pass devices and supplies
  the trim decoder, so a high pin holds at most vdd - vgin and the
  decoder's switches keep the trim units' nodes off vdd.

When pd falls, pdd lets the rail and the bias restart, and XMPDF and XMPDP
let vbp go as hcut falls. The count's reset ends about 0.5 us after vddl is
back, and the count then releases the clock on the second rising clk edge.
Until then the outputs are held at vocm, vcmfb at vbn, and a 13.2 kohm
divider from vddl starts vocm.

The rows power_down_current, trim_pin_current and wakeup hold these at
every corner. The stress_pd bench raises pd in the track phase that samples
a full-scale input and in its hold, with iref on, at codes 32, 63 and 0
(rows power_down_entry_stress, power_down_entry_track_63,
power_down_entry_hold_63 and power_down_entry_hold_0), and the stress bench
raises pd in the middle of a track and of a hold phase and releases it
(section 3). The figures of the CI run are in section 3 and in the
datasheet's section 6.

## 7 Set-up and test

The project needs the tools of the `chip` machine: ngspice 45, KLayout,
Magic, netgen, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, and
the `signoff` command, which is the project's sign-off. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`.

The two set-up commands install make and the Python packages:

    apt-get install -y make
    python3 -m pip install -r requirements.txt

The test command runs the Python tests, draws the core, measures LU.b and
the wide-metal spacing on it, extracts and merges it, and then runs
`signoff run` on signoff/ota_core.toml and on signoff/fujeta.toml, after
printing the pending list:

    make test

`make typical` is a quick look at the macro at the typical corner. It draws
and extracts the core, then simulates the short benches of the sign-off rows
at tt, the trim search on the first two mismatch samples in place of twenty,
and a 16-sample SFDR record at 7/16 MHz in place of the 64-sample one
(quick/typical.toml), and prints its results table. The full rows run in
`make test`. From a fresh clone of commit 966508c on this machine's 8 cores
it took 5 minutes 16 seconds, with other simulations sharing the machine.
`.ci/run` installs what it uses and calls `make test`.

The targets below run outside CI, and their results are recorded in the
datasheet.

| Target | Runs |
|---|---|
| `make model-params` | the model bench at the four corners, then writes `model/params/*.txt` |
| `make model-records` | a 1,024-sample spectrum and a 256-level staircase on the model at each corner, written to doc/model_records.rst |
| `make trim-population` | the trim search on 1,000 modelled parts |
| `make datasheet-plots RUN=... RUN_NAME=...` | the datasheet's plots from the spec folder of a `signoff run` |
| `make area` | the device area of each block, for the datasheet's estimate |
| `make crossings` | the crossing corners of section 4 |
| `make cm-table` | the held error against the input common mode of section 5 |
| `make delay-fit` | the single-ended record at slow_hot and its sampling-delay fit, section 5 |

`python3 -m fujeta.trim --tester` trims a part over a tester's line
exchange, and `python3 -m fujeta.trim --model model/params/tt.txt
--part-offset-mv 3` trims the model. The datasheet gives the exchange.

## 8 CI run time

The power-down mode made CI far longer than its 24-minute target, and
that target is not met. In the CI run of commit 2cebb10 (`.ci/run` in a
fresh clone beside a copy of the folder that holds the locked limits, an
empty HOME, 8 cores, nothing else running at its start), `signoff run` on
signoff/fujeta.toml took 2028 s on its rows, against 1271 s in the CI run
of commit e70dc4f, and 316 s on its five planted faults, against 91 s. The
whole run took 40 minutes 30 seconds, and it used trapezoidal integration.
The CI run of commit 7ae1afd, with gear integration, had not finished the
rows after 44 minutes and was stopped. The CI run of commit c8f99fe, with
gear integration and the three power-down entry rows of codes 63 and 0
(twelve runs, each about 75 s at fast_hot in `signoff sim`), took 73
minutes 30 seconds on this machine: 3727 s on the rows of
signoff/fujeta.toml, 432 s on its faults and 51 s on signoff/ota_core.toml.

Each run of the macro is now about 1.7 times as long: the function bench at
tt took 127 s against 73 s for the circuits of commit 312840c, both
`signoff sim` in turn on the same machine. The transient took the same
number of time points (about 11,300) and iterations, so the time goes into
evaluating the added devices, and with the power-down block replaced by
ideal sources the same deck took 84 s against 108 s beside it. The new
benches power_down, wakeup and stress_pd add twelve runs of 35 to 70 s
each (`signoff sim`), and the stress bench now simulates 16.85 us in
place of 8.1 us.

The time was sought in the longest runs without dropping a row, a corner
or a sample. Measured side by side against the bench before each change:

| Change | Runs | Time | Figures | Kept |
|---|---|---|---|---|
| trim readings save only outp and outn | trim, tt, two samples | 121.4 s against 118.8 s | every reading to the last digit | yes |
| KLU solver in the array and trim decks | 14 array runs and 20 trim samples at tt | 5 % and 6 % less | held errors unchanged, readings within 0.011 uV | no, not run on the present circuits |
| KLU solver for every bench | tt | | noise row without a value, rail_loop without an operating point | no |
| trapezoidal integration | function at tt; the CI run of 2cebb10 | 25 % less | held error unchanged; in CI the SFDR record at slow_cold stopped | no |
| largest step 10 or 20 ns in the SFDR record | tt, slow_hot | 5 to 9 % less | stopped with "timestep too small" | no |
| reltol 1e-3, chgtol 1e-13 | SFDR record, 20 us | 31 to 43 % less | held samples moved 4.5 to 14.5 uV | no |
| SFDR run-in of 10 samples in place of 12 | recorded records | 2.6 % | differential SFDR at tt 0.15 dB lower | no |

The figure stands in signoff/pending. What is left to try is fewer device
evaluations in each run of the macro.
