* ----------------------------------------------------------------------------
* fujeta.spice                     trimmed differential track-and-hold macro
* ----------------------------------------------------------------------------

.include switch_rail.spice
.include clock_gen.spice
.include bias_gen.spice
.include ota.spice
.include trim_dac.spice
.include cmfb.spice
.include sampler.spice

.subckt fujeta vdd vss inp inn outp outn clk iref trim0 trim1 trim2 trim3 trim4 trim5

* ---- supplies, clocks and bias ----------------------------------------------
XRAIL    vdd vss vddl                              switch_rail
XCLOCK   vddl vss clk p1e p1eb p1 p1b p2 p2b       clock_gen
XBIAS    vdd vss iref vbp vbpc vbn vbnc vcmi vocm  bias_gen

* ---- hold amplifier ---------------------------------------------------------
XOTA     vdd vss tn tp outp outn foldp foldn vcmfb vbp vbpc vbn vbnc  ota
XTRIM    vdd vddl vss foldp foldn vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5  trim_dac
XCMFB    vdd vss outp outn vcmfb vocm vbn p1 p1b p2 p2b  cmfb

* ---- sampling network -------------------------------------------------------
XSAMPLER vddl vdd vss inp inn outp outn tp tn vcmi p1e p1 p1b p2 p2b  sampler

.ends fujeta
