# Fujeta

Fujeta is a trimmed, fully differential track-and-hold macro on IHP SG13G2
that drives the 12-bit SAR ADC of a microcontroller at 1 MS/s. It runs from
3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS only. A flip-around hold loop
places each 2 pF cap_cmim sampling capacitor across a PMOS-input
folded-cascode OTA, so the held output equals the sampled input without a
capacitor ratio. The OTA offset is removed in production by a 6-bit current
DAC that injects into the OTA folding nodes, with its code found by a binary
search on the shorted-input held output.

## 1 Block diagram

```
          clk --> clock_gen (on vddl) --> p1e  p1  p2 (and complements)
                                          |    |   |
 inp --> bootstrap_switch(p1) --> Cs+ (2 pF) --+-------------+
                                  top plate    +- p1e - vcmi | p2 flips Cs+ bottom plate to outp
 inn --> bootstrap_switch(p1) --> Cs- (2 pF) --+-------------+
                                               v             v
                           ota_core (folded cascode + trim cells) --> outp, outn --> 2 pF each
                                  ^ sel/dump       ^ vcmfb     +-- p1 reset switch outp-outn
                    trim5..0 --> trim_decoder      cmfb (switched-capacitor, vocm)
                    iref --> bias_gen --> vbp vbpc vbn vbnc vcmi vocm
                    vdd --> switch_rail --> vddl (vdd - 0.27 V) for every switching circuit
                                 ^ sense, joined to vddl
```

The pins are listed below.

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | analog in | 3.2 Vpp differential full scale, common mode vdd/2 |
| outp, outn | analog out | held output, common mode vdd/2, 2 pF load per side |
| clk | digital in | 1 MHz, vdd levels, high tracks, the falling edge holds |
| iref | analog in | 10 uA forced into the macro |
| trim5..trim0 | digital in | static offset-binary trim code, vdd levels, 32 injects nothing; about 1.2 Mohm to vss on each pin, up to 5 uA when high |

Each block is one hand-written subcircuit in `spice/`. The top level
`spice/fujeta.spice` connects them, and `spice/sampler.spice` holds the
sampling capacitors with their input, top-plate, flip and reset switches.
`spice/ota_core.spice` holds the OTA together with the trim DAC's unit
current sources, cascodes and steering switches, so that the trim units are
drawn among the tail units. `spice/trim_decoder.spice` holds the decoder and
its pin dividers. The rail's feedback divider has its top on the port sense,
so that the rail's loop can be opened in a testbench.

## 2 Results

The figures below come from the schematic (transistors with estimated wire
loads, no layout) in the run named below, whose time section 4 gives. The
limits are the specification's. The noise figure is an estimate from `.noise`, because
ngspice has no periodic noise analysis.

Run: `signoff run signoff/fujeta.toml`, called by `make test` in `.ci/run`
on a fresh clone of commit 77f694b, 2026-12-25 (the circuits and benches of
this README's commit are the same). View: schematic. "tt" is the typical
corner at 3.3 V and 27 C; "worst" is the worst of the four corners tt,
slow_cold, slow_hot and fast_hot of the specification, where the row runs
at all four.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| held error, full-scale staircase, 8 levels | at most 5 mV | 0.473 mV | 0.591 mV (fast_hot) |
| settling error 400 ns after the hold edge, 3.2 Vpp step | at most 0.5 mV | 0.002 mV | 0.003 mV (slow_hot) |
| phase margin, differential hold loop | at least 60 deg | 81.7 deg | 81.0 deg (slow_cold) |
| phase margin, common-mode loop | at least 60 deg | 87.4 deg | 87.4 deg (slow_cold) |
| held-output noise, track plus hold, estimate from .noise at 125 C | at most 200 uV rms | 149.0 uV (track 73.3, hold 129.7) | 155.6 uV (fast_hot) |
| device stress, largest gate-source, gate-drain or drain-source | at most 3.6 V | 3.277 V (xswn.xmdrop, gate-drain) | 3.594 V (fast_hot) |
| sampling switch gate to bulk (own figure, no limit) | | 5.23 V | |
| start-up, 90 % supply to the first sample that stays within 5 mV | at most 20 us | 1.0005 us | 1.0005 us (all four) |
| SFDR, 64-sample coherent record, 3.0 Vpp at 29/64 MHz | at least 66 dB (stretch 72) | 104.8 dB | 99.6 dB (slow_hot) |
| average supply current at 1 MS/s | at most 0.8 mA | 0.352 mA | tt only |
| offset after the trim search, 20 mismatch samples | at most 0.6 mV | 0.011 to 0.389 mV | tt only |
| offset with the 27 C code held at 3.0/3.6 V and -40/125 C | at most 4 mV | 0.114 to 1.994 mV | tt only |
| trim code distance from the nearer end | at least 1 | 24 to 31 codes | tt only |
| offset before trim, 20 mismatch samples | | -5.86 to +3.81 mV | |
| trim step at the held output | | 0.837 to 0.873 mV | |
| vdd - vddl, clock stopped 3 us, then running (own rows) | 0.2 to 0.35 V | 0.266 to 0.287 V | 0.236 V (slow_hot) to 0.308 V (fast_hot) |
| model against transistors | at most 1 mV | not built yet (pending) | |

Each trim sample took 10 readings of three clock periods (30 us of
simulated time): the six bit readings of the search and the four held
conditions. The search's seventh reading, on the neighbouring code, is taken
only where that code was not read already, which happens only when the
search ends at code 0; no sample of this run did. The row `model_agreement`
is the only failing row; it stands in `signoff/pending`, so the verdict is
SIGNOFF OPEN.

## 3 Set-up and test

The project needs the tools of the `chip` machine: ngspice 45, the IHP SG13G2
kit under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

The two set-up commands install make and the Python packages:

    apt-get install -y make
    python3 -m pip install -r requirements.txt

The test command runs the Python tests and then `signoff run` on
`signoff/fujeta.toml`, after printing the pending list:

    make test

`make typical` simulates the macro at the typical corner and prints its
results table. `.ci/run` installs what it uses and calls `make test`.

## 4 CI run time

The CI run named in section 2 (`.ci/run` in a fresh clone beside a copy of
the shared folder, an empty HOME, 8 cores) took about 22 minutes from start
to end. Its test command, `make test`, took 1309 s, of which `signoff run`
spent 1235 s on the rows and 69 s on the planted faults. The target is 30
minutes on 8 cores.
