* ----------------------------------------------------------------------------
* clock_gen.spice                    clock buffer and non-overlap phases
* ----------------------------------------------------------------------------

.subckt clock_gen vddl vss clk vgin wakingb clkr clkinb p1eb p1 p1b p2 p2b

* ---- input buffer ----------------------------------------------------------
* clk swings to vdd, above vddl. It enters through NMOS pass devices, because
* an inverter driven from clk directly sees vdd plus the coupled undershoot of
* its output, over 3.6 V at 3.6 V supply. In power-down vddl is at vss and
* vgin a threshold below vq3, so the first device keeps the pin's vdd off the
* second one.
XMINPA  clk   vgin  cmid  vss   sg13_hv_nmos w=4u   l=0.6u        ; twice the width, two in series
XMINPS  cmid  vddl  clkin vss   sg13_hv_nmos w=4u   l=0.6u        ; passes up to vddl - Vt, input load about 20 fF
XMINKP  clkin clkinb vddl vddl  sg13_hv_pmos w=0.5u l=1u          ; weak keeper restores clkin to vddl
XMIBN   clkinb clkin vss  vss   sg13_hv_nmos w=1u   l=0.6u        ; clock for the keeper and the wake-up count
XMIBP   clkinb clkin vddl vddl  sg13_hv_pmos w=2u   l=0.5u
XMIRN   clkr  clkinb vss  vss   sg13_hv_nmos w=2u   l=0.6u        ; drives the clock gate and the count
XMIRP   clkr  clkinb vddl vddl  sg13_hv_pmos w=4u   l=0.5u

* ---- clock gate ------------------------------------------------------------
* While the macro wakes up, wakingb holds clkb high, so the phases stay in
* hold whatever clk does.
* It takes clk from clkr, because clkb switching against a static clkin would
* kick that weakly held node above vddl.
XMIN1N  clkb  clkr  gnand vss   sg13_hv_nmos w=4u   l=0.6u        ; two in series, twice the width
XMIN1W  gnand wakingb vss vss   sg13_hv_nmos w=4u   l=0.6u
XMIN1P  clkb  clkr  vddl  vddl  sg13_hv_pmos w=4u   l=0.5u
XMIN1Q  clkb  wakingb vddl vddl sg13_hv_pmos w=2u   l=0.5u
XMIN2N  clkd  clkb  vss   vss   sg13_hv_nmos w=2u   l=0.6u
XMIN2P  clkd  clkb  vddl  vddl  sg13_hv_pmos w=5u   l=0.5u

* ---- track phase gate, waits for p2 low ------------------------------------
* In hold both series devices are off. XMT1K holds tmid1 at vddl there, so
* the falling clkb cannot couple it below vss across XMT1PA, and it is off
* before p2 falls, so it never fights the pull-down.
XMT1NA  track clkb  vss   vss   sg13_hv_nmos w=2u   l=0.6u        ; parallel pull-down makes the hold edge fast
XMT1NB  track p2    vss   vss   sg13_hv_nmos w=2u   l=0.6u
XMT1PA  tmid1 clkb  vddl  vddl  sg13_hv_pmos w=8u   l=0.5u        ; series pair, twice the inverter width
XMT1PB  track p2    tmid1 vddl  sg13_hv_pmos w=8u   l=0.5u
XMT1K   tmid1 p2b   vddl  vddl  sg13_hv_pmos w=0.5u l=0.5u        ; least size, only tmid1's junctions to hold

* ---- track delay line ------------------------------------------------------
XMD1N   del1  track vss   vss   sg13_hv_nmos w=2u   l=0.6u        ; fanout near 4 into del2
XMD1P   del1  track vddl  vddl  sg13_hv_pmos w=5u   l=0.5u
XMD2N   del2  del1  vss   vss   sg13_hv_nmos w=4u   l=0.6u        ; fans out to the p1eb driver and the delay line
XMD2P   del2  del1  vddl  vddl  sg13_hv_pmos w=10u  l=0.5u
XMD3N   del3  del2  vss   vss   sg13_hv_nmos w=2u   l=0.6u
XMD3P   del3  del2  vddl  vddl  sg13_hv_pmos w=5u   l=0.5u
XMD4N   del4  del3  vss   vss   sg13_hv_nmos w=1u   l=0.6u        ; drives 150 fF, sets the p1eb to p1 gap
XMD4P   del4  del3  vddl  vddl  sg13_hv_pmos w=2.5u l=0.5u
XCD4    del4  vss   cap_cmim w=10u l=10u                            ; 150 fF, a long channel instead let del4 overshoot by 0.8 V
XMD5N   del5  del4  vss   vss   sg13_hv_nmos w=2u   l=0.6u
XMD5P   del5  del4  vddl  vddl  sg13_hv_pmos w=5u   l=0.5u

* ---- p1eb driver ----------------------------------------------------------
XMPEBN  p1eb  del2  vss   vss   sg13_hv_nmos w=4u   l=0.6u ng=2   ; sharp edge, it sets the sampling instant
XMPEBP  p1eb  del2  vddl  vddl  sg13_hv_pmos w=10u  l=0.5u ng=2

* ---- p1 driver, three stages after p1eb -----------------------------------
XMP1N   p1    del5  vss   vss   sg13_hv_nmos w=6u   l=0.6u ng=2   ; 0.4 pF in about 0.5 ns
XMP1P   p1    del5  vddl  vddl  sg13_hv_pmos w=14u  l=0.5u ng=2

* ---- p1b driver, 2 ns behind p1 on both edges ------------------------------
* p1b follows p1 about 2 ns late, so p1 leads at both edges. The bootstrap
* switch uses the gap to ground its bottom plate before it discharges the gate,
* and to clamp the plate while the gate charges.
XMR1N   p1n   p1    vss   vss   sg13_hv_nmos w=1u   l=0.6u        ; light load on p1
XMR1P   p1n   p1    vddl  vddl  sg13_hv_pmos w=2.5u l=0.5u
XMR2N   p1late p1n  vss   vss   sg13_hv_nmos w=1u   l=0.6u        ; drives 270 fF, about 2 ns
XMR2P   p1late p1n  vddl  vddl  sg13_hv_pmos w=2.5u l=0.5u
XCR2    p1late vss  cap_cmim w=12u l=12u
XMP1BN  p1b   p1late vss  vss   sg13_hv_nmos w=6u   l=0.6u ng=2   ; 0.4 pF in about 0.5 ns
XMP1BP  p1b   p1late vddl vddl  sg13_hv_pmos w=14u  l=0.5u ng=2

* ---- hold phase gate, waits for p1b high -----------------------------------
XMT2NA  hold  clkd  vss   vss   sg13_hv_nmos w=2u   l=0.6u        ; as the track gate
XMT2NB  hold  p1late vss  vss   sg13_hv_nmos w=2u   l=0.6u
XMT2PA  tmid2 clkd  vddl  vddl  sg13_hv_pmos w=8u   l=0.5u
XMT2PB  hold  p1late tmid2 vddl sg13_hv_pmos w=8u   l=0.5u

* ---- hold delay line and p2 drivers ----------------------------------------
XMS1N   hslow hold  vss   vss   sg13_hv_nmos w=1u   l=0.6u        ; drives 270 fF, p2 waits 2 ns for the switch gates to discharge
XMS1P   hslow hold  vddl  vddl  sg13_hv_pmos w=2.5u l=0.5u
XCS1    hslow vss   cap_cmim w=13u l=13u
XMS2N   hbuf  hslow vss   vss   sg13_hv_nmos w=2u   l=0.6u
XMS2P   hbuf  hslow vddl  vddl  sg13_hv_pmos w=5u   l=0.5u
XME1N   hdel1 hbuf  vss   vss   sg13_hv_nmos w=2u   l=0.6u
XME1P   hdel1 hbuf  vddl  vddl  sg13_hv_pmos w=5u   l=0.5u
XME2N   hdel2 hdel1 vss   vss   sg13_hv_nmos w=2u   l=0.6u
XME2P   hdel2 hdel1 vddl  vddl  sg13_hv_pmos w=5u   l=0.5u
XMP2N   p2    hdel1 vss   vss   sg13_hv_nmos w=6u   l=0.6u ng=2   ; 0.5 pF in about 0.6 ns
XMP2P   p2    hdel1 vddl  vddl  sg13_hv_pmos w=16u  l=0.5u ng=2
XMP2BN  p2b   hdel2 vss   vss   sg13_hv_nmos w=6u   l=0.6u ng=2   ; as the p2 driver
XMP2BP  p2b   hdel2 vddl  vddl  sg13_hv_pmos w=16u  l=0.5u ng=2

* ---- wire loads ------------------------------------------------------------
XCP1EB  p1eb  vss   cparasitic c=10f
XCP1    p1    vss   cparasitic c=10f
XCP1B   p1b   vss   cparasitic c=10f
XCP2    p2    vss   cparasitic c=10f
XCP2B   p2b   vss   cparasitic c=10f

.ends clock_gen
