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
                                ota (folded cascode) --> outp, outn --> 2 pF each
                                  ^ foldp/foldn   ^ vcmfb     +-- p1 reset switch outp-outn
                    trim5..0 --> trim_dac         cmfb (switched-capacitor, vocm)
                    iref --> bias_gen --> vbp vbpc vbn vbnc vcmi vocm
                    vdd --> switch_rail --> vddl (vdd - 0.27 V) for every switching circuit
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

## 2 Results

The figures below come from the schematic (transistors with estimated wire
loads, no layout) in the `signoff run` recorded in section 4. The limits are
the specification's. The noise figure is an estimate from `.noise`, because
ngspice has no periodic noise analysis.

RESULTS_TABLE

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

CI_TIME
