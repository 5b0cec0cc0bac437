* ----------------------------------------------------------------------------
* switch_rail.spice                  low-drop rail for the switch drivers
* ----------------------------------------------------------------------------

.subckt switch_rail vdd vss vddl sense vmid vq3 pdd run hcut

* ---- dividers --------------------------------------------------------------
* vddl regulates to 22/24 of vdd, a drop of 0.25 V at 3.0 V and 0.30 V at 3.6 V.
* The divider top is the port sense, joined to vddl at the level above, so
* the loop can be opened there.
* The feedback divider also sets the 15 uA bleed that defines the drop with the
* clock stopped.
XRREFT  rcut2 ref   vss   rhigh w=1u   l=260u                       ; 13 units of 20 um, 5 uA
XMRX1   rcut1 hcut  vdd   vdd   sg13_hv_pmos w=40u  l=0.5u ng=4   ; cut in power-down; wide, at 4u they lowered ref by 0.7 % and vddl by 30 mV
XMRX2   rcut2 vmid  rcut1 rcut1 sg13_hv_pmos w=40u  l=0.5u ng=4
XRREFB  ref   vss   vss   rhigh w=1u   l=220u                       ; 11 units of 20 um
XRFBT   sense fb    vss   rhigh w=1u   l=74u                        ; 12 + 12 units, 15 uA bleed
XRFBB   fb    vss   vss   rhigh w=1u   l=74u

* ---- tail bias -------------------------------------------------------------
XRBIAS  bcut2 bias  vss   rhigh w=0.5u l=300u                       ; about 3 uA from (vdd - Vgs) / 0.9 Mohm
XMBX1   bcut1 hcut  vdd   vdd   sg13_hv_pmos w=2u   l=0.5u        ; cut in power-down
XMBX2   bcut2 vmid  bcut1 bcut1 sg13_hv_pmos w=2u   l=0.5u
XMBIAS  bias  bias  tsrc  vss   sg13_hv_nmos w=2u   l=4u          ; long channel, mirror accuracy
XMTAIL  tail  bias  tsrc  vss   sg13_hv_nmos w=8u   l=4u  ng=4    ; four times the bias branch, 11 uA
XMTX    tsrc  run   vss   vss   sg13_hv_nmos w=8u   l=0.6u        ; stops the loop first on entry to power-down

* ---- error amplifier -------------------------------------------------------
XMINF   mirc  fb    tail  vss   sg13_hv_nmos w=20u  l=1u  ng=2    ; weak inversion for gain, about 2 mV sigma at vddl
XMINR   gatec ref   tail  vss   sg13_hv_nmos w=20u  l=1u  ng=2
XMINFC  mir   vq3   mirc  vss   sg13_hv_nmos w=20u  l=0.6u ng=2   ; in power-down mir and gate sit near vdd and fb at vss
XMINRC  gate  vq3   gatec vss   sg13_hv_nmos w=20u  l=0.6u ng=2   ; on vq3, not vddl, so the loop does not depend on its own output
XMLD    mir   mir   vdd   vdd   sg13_hv_pmos w=8u   l=0.5u        ; current density of the pass device
XMLO    gate  mir   vdd   vdd   sg13_hv_pmos w=8u   l=0.5u
* The load resistor keeps the gain low, so the amplifier pole stays above the
* crossover set by the reservoir.
XRLOAD  gate  mir   vss   rhigh w=1u   l=147u                       ; 200 kohm

* ---- pass device -----------------------------------------------------------
XMPASS  pdrn  gate  vdd   vdd   sg13_hv_pmos w=40u  l=0.5u ng=4   ; five times the load device, 30 uA at balance
XMSER   vddl  vmid  pdrn  vdd   sg13_hv_pmos w=80u  l=0.5u ng=8   ; holds vmid + Vt off the pass device when vddl is at vss

* ---- power-down ------------------------------------------------------------
XMPGU   gate  vmid  vdd   vdd   sg13_hv_pmos w=0.5u l=20u         ; about 1 uA, holds the pass device off once the loop's tail is cut
XMPLD   vddl  pdd   vss   vss   sg13_hv_nmos w=20u  l=0.6u ng=4   ; empties the reservoir in about 0.5 us

* ---- reservoir -------------------------------------------------------------
* The ripple sets the size. Each clock edge draws about 4.7 pC from vddl within
* 20 ns, far faster than the loop, so the dip is that charge over the
* reservoir, 38 mV at fast_hot against the 50 mV budget. The phase margin
* stays above 70 deg at this size.
XMRES1  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40  ; 17.6 pF each, seven give 123 pF
XMRES2  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40
XMRES3  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40
XMRES4  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40
XMRES5  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40
XMRES6  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40
XMRES7  vss   vddl  vss   vss   sg13_hv_nmos w=400u l=10u ng=40

* ---- wire loads ------------------------------------------------------------
XCPG    gate  vss   cparasitic c=5f
XCPF    fb    vss   cparasitic c=5f
XCPR    ref   vss   cparasitic c=5f

.ends switch_rail
