* ----------------------------------------------------------------------------
* trim_decoder.spice                 trim pins to steering-switch gates
* ----------------------------------------------------------------------------
* selp = trim_i and trim5, seln = trim_i nor trim5, dump = selp nor seln. The
* extra unit goes to foldn while trim5 is low (selx) and is dumped otherwise.

.subckt trim_decoder vddl vgin vss trim0 trim1 trim2 trim3 trim4 trim5
+ selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+ dump0 dump1 dump2 dump3 dump4 selx dumpx

* ---- input stage -----------------------------------------------------------
* The pins swing to vdd, above vddl, and no decoder gate may hold the full
* supply, which at 3.6 V sits exactly at the device limit. Each pin enters
* through two NMOS pass devices in series, XPP gated by vgin and XPD by vddl,
* which bring the input up to vddl less a threshold. A weak keeper, driven by
* the input's inverter as clk's is in clock_gen, then lifts the input to vddl.
* Both pass devices are off there, so a high pin draws only leakage.
* vgin equals vddl in operation and sits near vdd/2 in power-down, where vddl
* is at 0 V. XPP then holds the middle node near vdd/2 less a threshold and
* XPD, its gate at 0 V, blocks it, so no device holds the full pin voltage, as
* a single pass device gated by vddl would from gate to drain.
* Without a start level on each input, the macro's operating point with this
* stage fell back to ngspice's pseudo-transient at tt, so harness.inc starts
* each input at its level from the code (failure note 4.9).

* pin 0
XPP0   trim0    vgin     middle0  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; twice minimum width, so the pair overrides the keeper
XPD0   middle0  vddl     in0      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; as XPP0
XK0    in0      keep0    vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1   ; weak, as clk's keeper in clock_gen
XIP0   keep0    in0      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; static logic on vddl, minimum size
XIN0   keep0    in0      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1   ; minimum size

* pin 1, sized as pin 0
XPP1   trim1    vgin     middle1  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XPD1   middle1  vddl     in1      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XK1    in1      keep1    vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1
XIP1   keep1    in1      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN1   keep1    in1      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* pin 2, sized as pin 0
XPP2   trim2    vgin     middle2  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XPD2   middle2  vddl     in2      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XK2    in2      keep2    vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1
XIP2   keep2    in2      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN2   keep2    in2      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* pin 3, sized as pin 0
XPP3   trim3    vgin     middle3  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XPD3   middle3  vddl     in3      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XK3    in3      keep3    vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1
XIP3   keep3    in3      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN3   keep3    in3      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* pin 4, sized as pin 0
XPP4   trim4    vgin     middle4  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XPD4   middle4  vddl     in4      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XK4    in4      keep4    vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1
XIP4   keep4    in4      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN4   keep4    in4      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* pin 5, sized as pin 0
XPP5   trim5    vgin     middle5  vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XPD5   middle5  vddl     in5      vss      sg13_hv_nmos  w=1u    l=0.6u  ng=1
XK5    in5      selx     vddl     vddl     sg13_hv_pmos  w=0.5u  l=1u    ng=1   ; as XK0, driven by selx, which is in5 inverted
XIP5   selx     in5      vddl     vddl     sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN5   selx     in5      vss      vss      sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* ---- decoder ---------------------------------------------------------------

* bit 0
XAP0a  nand0  in0    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP0b  nand0  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN0a  nand0  in0    nan0   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN0b  nan0   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP0   selp0  nand0  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN0   selp0  nand0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP0a  nor0   in0    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP0b  seln0  in5    nor0   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON0a  seln0  in0    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON0b  seln0  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP0a  dnor0  selp0  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP0b  dump0  seln0  dnor0  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN0a  dump0  selp0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN0b  dump0  seln0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 1
XAP1a  nand1  in1    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP1b  nand1  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN1a  nand1  in1    nan1   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN1b  nan1   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP1   selp1  nand1  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN1   selp1  nand1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP1a  nor1   in1    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP1b  seln1  in5    nor1   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON1a  seln1  in1    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON1b  seln1  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP1a  dnor1  selp1  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP1b  dump1  seln1  dnor1  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN1a  dump1  selp1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN1b  dump1  seln1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 2
XAP2a  nand2  in2    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP2b  nand2  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN2a  nand2  in2    nan2   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN2b  nan2   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP2   selp2  nand2  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN2   selp2  nand2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP2a  nor2   in2    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP2b  seln2  in5    nor2   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON2a  seln2  in2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON2b  seln2  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP2a  dnor2  selp2  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP2b  dump2  seln2  dnor2  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN2a  dump2  selp2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN2b  dump2  seln2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 3
XAP3a  nand3  in3    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP3b  nand3  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN3a  nand3  in3    nan3   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN3b  nan3   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP3   selp3  nand3  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN3   selp3  nand3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP3a  nor3   in3    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP3b  seln3  in5    nor3   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON3a  seln3  in3    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON3b  seln3  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP3a  dnor3  selp3  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP3b  dump3  seln3  dnor3  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN3a  dump3  selp3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN3b  dump3  seln3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 4
XAP4a  nand4  in4    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP4b  nand4  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN4a  nand4  in4    nan4   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN4b  nan4   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP4   selp4  nand4  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN4   selp4  nand4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP4a  nor4   in4    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP4b  seln4  in5    nor4   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON4a  seln4  in4    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON4b  seln4  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP4a  dnor4  selp4  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP4b  dump4  seln4  dnor4  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN4a  dump4  selp4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN4b  dump4  seln4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* ---- extra unit ------------------------------------------------------------
XYP    dumpx  selx   vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XYN    dumpx  selx   vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

.ends trim_decoder
