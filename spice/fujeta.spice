* ----------------------------------------------------------------------------
* fujeta.spice                     trimmed differential track-and-hold macro
* ----------------------------------------------------------------------------

.include switch_rail.spice
.include clock_gen.spice
.include bias_gen.spice
.include ota_core.spice
.include trim_decoder.spice
.include cmfb.spice
.include sampler.spice

.subckt fujeta vdd vss inp inn outp outn clk iref trim0 trim1 trim2 trim3 trim4 trim5

* ---- supplies, clocks and bias ----------------------------------------------
XRAIL    vdd vss vddl vddl                         switch_rail
XCLOCK   vddl vss clk p1eb p1 p1b p2 p2b       clock_gen
XBIAS    vdd vss iref vbp vbpc vbn vbnc vocm  bias_gen

* ---- hold amplifier with its trim cells -------------------------------------
XOTA     vdd vss tn tp outp outn vcmfb vbp vbpc vbn vbnc
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  ota_core
XTRIM    vddl vddl vss trim0 trim1 trim2 trim3 trim4 trim5
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  trim_decoder
XCMFB    vdd vss outp outn vcmfb vocm vbn p1 p1b p2 p2b  cmfb

* ---- sampling network -------------------------------------------------------
XSAMPLER vddl vdd vss inp inn outp outn tp tn vbp vbn p1eb p1 p1b p2 p2b  sampler

.ends fujeta
