* ----------------------------------------------------------------------------
* bootstrap_switch.spice             bootstrapped NMOS input switch
* ----------------------------------------------------------------------------

.subckt bootstrap_switch vddl vss in out p1 p1b

* ---- sampling switch -------------------------------------------------------
XMSW    out   gate  in    vss   sg13_hv_nmos w=24u  l=0.6u ng=4   ; 94 to 109 ohm over the input range, 0.4 ns with 100 ohm into 2 pF

* ---- bootstrap capacitor ---------------------------------------------------
XCB     top   bot   cap_cmim w=36u l=36u                            ; 2 pF, about 15 times the gate node, lift 0.91 to 0.93 vddl

* ---- local hold phase ------------------------------------------------------
XMHLDN  hold  p1    vss   vss   sg13_hv_nmos w=0.5u l=0.6u        ; drives two gates only
XMHLDP  hold  p1    vddl  vddl  sg13_hv_pmos w=1u   l=0.5u

* ---- hold: bottom plate and recharge ---------------------------------------
* p1 falls about 2 ns before p1b rises. The bottom plate is first pulled down
* with a limited current, and the gate follows it through XMTOP, so the gate
* drops from in + vddl to near vddl before the discharge path opens. p1b then
* clamps the plate hard, in hold and for 2 ns into track, while the gate is
* discharged or charged through the capacitor.
XMBOT   bot   hold  vss   vss   sg13_hv_nmos w=0.8u l=0.6u        ; current-limited, the plate falls over 1 to 2 ns
XMCLMP  bot   p1b   vss   vss   sg13_hv_nmos w=8u   l=0.6u        ; keeps the plate within 0.2 V of vss under the gate current
XMCHG   vddl  gate  top   top   sg13_hv_pmos w=2u   l=0.5u        ; refills 2 pF to vddl well inside the hold phase

* ---- hold: gate discharge --------------------------------------------------
* The discharge ends on the bottom plate, not on vss. The current it draws
* from top through XMTOP then returns to the plate of the same capacitor, so
* the clamps do not carry it and the plate stays above vss at the hold edge.
XMCAS   gate  vddl  dis   vss   sg13_hv_nmos w=8u   l=0.6u        ; keeps dis below vddl - Vt in track
XMDIS   dis   p1b   dmid  vss   sg13_hv_nmos w=4u   l=0.6u        ; opens only once p1b is high and p1 is low; narrow, as its channel rises with dis at the start of track and lifts p1b
XMDISL  dmid  hold  bot   vss   sg13_hv_nmos w=8u   l=0.6u        ; about 0.85 mA, opens over 1 V across XMTOP to trip XMOFF
XMDROP  gate  ctl   bot   vss   sg13_hv_nmos w=2u   l=0.6u        ; finishes the discharge into the grounded bottom plate

* ---- track: connect the capacitor ------------------------------------------
XMTOP   gate  ctl   top   top   sg13_hv_pmos w=6u   l=0.5u        ; about 1 kohm, the gate lags the falling plate by under 0.3 V
* The switch gate must be charged before p1b lets go of the bottom plate, only
* 1.5 ns after p1 at fast_hot. Gate current still flowing after that pulls the
* plate below vss, and the plate then puts p1 - bot across XMON.
XMON    ctl   p1    bot   vss   sg13_hv_nmos w=0.4u l=0.6u        ; short, so ctl falls well inside the p1b gap, and narrow, so p1 kicks it little
* ctl rests at top in hold while the switch gate sits at vss, so whatever the
* p1 edge lifts ctl by at the start of track adds to the gate-drain voltage of
* XMDROP and XMTOP. offm floats in track, and the gate turning XMOFF off as it
* reaches top lifts offm above top, across XMOFFE to ctl.
XMOFF   offm  gate  top   top   sg13_hv_pmos w=4u   l=0.5u        ; turns XMTOP off as soon as the discharge opens 1 V across it
XMOFFE  ctl   p1    offm  top   sg13_hv_pmos w=2u   l=0.5u        ; keeps XMOFF from fighting XMON at the start of track, narrow so p1 lifts ctl little
XMKEEP  ctl   gate  bot   vss   sg13_hv_nmos w=0.3u l=4u          ; holds ctl at the bottom plate against leakage, loses to XMOFF in hold
XCCTL   ctl   vss   cap_cmim w=2.6u l=2.6u                          ; 10 fF against the p1 edge that XMOFFE and XMON couple onto ctl
XCOFFM  offm  top   cap_cmim w=2.6u l=2.6u                          ; 10 fF, holds offm to top as the rising gate turns XMOFF off

* The bottom plate is pulled to the input through 19 kohm, so the gate climbs
* from vddl to in + vddl over several ns and the sampling capacitor keeps up.
XMIN    in    gate  inr   vss   sg13_hv_nmos w=1u   l=0.6u        ; isolates the input in hold
XRIN    inr   bot   vss   rppd  w=0.5u l=37u                      ; 19 kohm into about 0.2 pF, tau near 4 ns

* ---- wire loads ------------------------------------------------------------
XCPG    gate  vss   cparasitic c=5f
XCPT    top   vss   cparasitic c=5f
XCPB    bot   vss   cparasitic c=5f

.ends bootstrap_switch
