* ----------------------------------------------------------------------------
* sampler.spice                    sampling capacitors and their switches
* ----------------------------------------------------------------------------
* Cs+ samples inp on its bottom plate (bp) and holds its top plate (tp) on the
* OTA input that inverts outp, so flipping bp onto outp closes the loop with
* outp - outn equal to the sampled inp - inn.

.include bootstrap_switch.spice

.subckt sampler vddl vdd vss inp inn outp outn tp tn vcmi p1e p1 p1b p2 p2b

* ---- input switches ---------------------------------------------------------
XSWP    vddl vss inp bp p1 p1b                    bootstrap_switch
XSWN    vddl vss inn bn p1 p1b                    bootstrap_switch

* ---- sampling capacitors ----------------------------------------------------
XCSP    tp   bp   cap_cmim w=36.44u l=36.44u      ; 2 pF, kT/C of 64 uV a side
XCSN    tn   bn   cap_cmim w=36.44u l=36.44u

* ---- top-plate switches -----------------------------------------------------
XMTP    tp   p1e  vcmi vss  sg13_hv_nmos w=10u l=0.6u ng=2  ; 0.4 kohm at vcmi, 1 ns with Cs
XMTN    tn   p1e  vcmi vss  sg13_hv_nmos w=10u l=0.6u ng=2

* ---- flip switches ----------------------------------------------------------
XMFPN   bp   p2   outp vss  sg13_hv_nmos w=40u l=0.6u ng=8  ; with XMFPP under 300 ohm over 0.7 to 2.3 V
XMFPP   bp   p2b  outp vdd  sg13_hv_pmos w=80u l=0.5u ng=16 ; PMOS carries the top of the swing
XMFNN   bn   p2   outn vss  sg13_hv_nmos w=40u l=0.6u ng=8
XMFNP   bn   p2b  outn vdd  sg13_hv_pmos w=80u l=0.5u ng=16

* ---- reset switch -----------------------------------------------------------
XMRN    outp p1   outn vss  sg13_hv_nmos w=10u l=0.6u ng=2  ; shorts the outputs only, at the common mode
XMRP    outp p1b  outn vdd  sg13_hv_pmos w=20u l=0.5u ng=4

* ---- wire loads -------------------------------------------------------------
XCWTP   tp   vss  cparasitic c=30f                ; OTA input route and switch drain
XCWTN   tn   vss  cparasitic c=30f
XCWBP   bp   vss  cparasitic c=40f                ; bottom-plate route to both switches
XCWBN   bn   vss  cparasitic c=40f
XCWOP   outp vss  cparasitic c=60f                ; output route to the pin
XCWON   outn vss  cparasitic c=60f
XCWVI   vcmi vss  cparasitic c=20f

.ends sampler
