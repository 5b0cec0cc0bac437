* ----------------------------------------------------------------------------
* fujeta.spice                     trimmed differential track-and-hold macro
* ----------------------------------------------------------------------------

.include power_down.spice
.include switch_rail.spice
.include clock_gen.spice
.include bias_gen.spice
.include ota_core.spice
.include trim_decoder.spice
.include cmfb.spice
.include sampler.spice

.subckt fujeta vdd vss inp inn outp outn clk iref pd trim0 trim1 trim2 trim3 trim4 trim5

* ---- supplies, clocks and bias ----------------------------------------------
XPD      vdd vss vddl pd clkr clkinb vmid vq3 vgin pdd run hcut pdhb waking wakingb  power_down
XRAIL    vdd vss vddl vddl vmid vq3 pdd run hcut  switch_rail
XCLOCK   vddl vss clk vgin wakingb clkr clkinb p1eb p1 p1b p2 p2b  clock_gen
XBIAS    vdd vss vddl iref vbp vbpc vbn vbnc vocm vmid vq3 vgin pdd hcut pdhb waking wakingb  bias_gen

* ---- hold amplifier with its trim cells -------------------------------------
* The decoder runs on vgin, so in power-down its switches stay set, a
* threshold below vq3, and the trim units' nodes cannot float up to vdd
* against the steering switches.
XOTA     vdd vss tn tp outp outn vcmfb vbp vbpc vbn vbnc
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  ota_core
XTRIM    vgin vgin vss trim0 trim1 trim2 trim3 trim4 trim5
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  trim_decoder
XCMFB    vdd vss outp outn vcmfb vocm vbn p1 p1b p2 p2b pdd waking wakingb  cmfb

* ---- sampling network -------------------------------------------------------
XSAMPLER vddl vdd vss inp inn outp outn tp tn vbp vbn p1eb p1 p1b p2 p2b  sampler

.ends fujeta
