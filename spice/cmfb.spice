* ----------------------------------------------------------------------------
* cmfb.spice                       switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* The sense capacitors hold vcmfb a fixed step below the output common mode.
* The refresh capacitors are charged to (vocm - vbn) in hold and shared with
* the sense capacitors in track, while the outputs are shorted, so the refresh
* never disturbs a held sample.

.subckt cmfb vdd vss outp outn vcmfb vocm vbn p1 p1b p2 p2b pdd waking wakingb

* ---- sense capacitors -------------------------------------------------------
XCSP    outp   vcmfb  cap_cmim w=12.9u l=12.9u  ; 250 fF, a tenth of the output load
XCSN    outn   vcmfb  cap_cmim w=12.9u l=12.9u  ; 250 fF, matched to XCSP

* ---- refresh capacitors -----------------------------------------------------
XCRP    rtp    rbp    cap_cmim w=8.2u  l=8.2u   ; 100 fF, 0.3 of the error per cycle
XCRN    rtn    rbn    cap_cmim w=8.2u  l=8.2u   ; 100 fF, matched to XCRP

* ---- track: refresh capacitors across the sense capacitors -----------------
XM1     outp   p1     rtp    vss  sg13_hv_nmos w=1u  l=0.6u  ; output side, sees the output swing
XM2     outp   p1b    rtp    vdd  sg13_hv_pmos w=2u  l=0.5u  ; PMOS half, cancels the NMOS charge
XM3     outn   p1     rtn    vss  sg13_hv_nmos w=1u  l=0.6u
XM4     outn   p1b    rtn    vdd  sg13_hv_pmos w=2u  l=0.5u
XM5     vcmfb  p1     rbp    vss  sg13_hv_nmos w=0.6u l=0.6u ; near vbn, NMOS alone conducts well
XM6     vcmfb  p1     rbn    vss  sg13_hv_nmos w=0.6u l=0.6u

* ---- hold: refresh capacitors to vocm and vbn ------------------------------
XM7     vocm   p2     rtp    vss  sg13_hv_nmos w=1u  l=0.6u  ; mid-rail, CMOS for low injection
XM8     vocm   p2b    rtp    vdd  sg13_hv_pmos w=2u  l=0.5u
XM9     vocm   p2     rtn    vss  sg13_hv_nmos w=1u  l=0.6u
XM10    vocm   p2b    rtn    vdd  sg13_hv_pmos w=2u  l=0.5u
XM11    vbn    p2     rbp    vss  sg13_hv_nmos w=0.6u l=0.6u
XM12    vbn    p2     rbn    vss  sg13_hv_nmos w=0.6u l=0.6u

* ---- wake-up: outputs to vocm and vcmfb to vbn ------------------------------
* The sense capacitors lose their charge while the outputs sit at vss in
* power-down. Held at vocm and vbn while the macro wakes up, they start from
* the charge that they settle at.
XM13    outp   waking vocm   vss  sg13_hv_nmos w=4u  l=0.6u  ; about 1 kohm with XM14 at mid-rail
XM14    outp   wakingb vocm  vdd  sg13_hv_pmos w=8u  l=0.5u
XM15    outn   waking vocm   vss  sg13_hv_nmos w=4u  l=0.6u
XM16    outn   wakingb vocm  vdd  sg13_hv_pmos w=8u  l=0.5u
XM17    vcmfb  waking vbn    vss  sg13_hv_nmos w=2u  l=0.6u

* ---- power-down: outputs and vcmfb to vss -------------------------------------
XM18    outp   pdd    vss    vss  sg13_hv_nmos w=4u  l=0.6u  ; about 0.3 us for 2 pF at the least gate drive
XM19    outn   pdd    vss    vss  sg13_hv_nmos w=4u  l=0.6u
XM20    vcmfb  pdd    vss    vss  sg13_hv_nmos w=1u  l=0.6u  ; keeps vcmfb off the substrate diode as the outputs fall

* ---- wire loads -------------------------------------------------------------
XCW1    vcmfb  vss    cparasitic c=15f   ; route to the OTA's two CMFB gates

.ends cmfb
