* ----------------------------------------------------------------------------
* sampler.spice                    sampling capacitors and their switches
* ----------------------------------------------------------------------------
* Cs+ samples inp on its bottom plate (bp) and holds its top plate (tp) on the
* OTA input that inverts outp, so flipping bp onto outp closes the loop with
* outp - outn equal to the sampled inp - inn.

.include bootstrap_switch.spice

.subckt sampler vddl vdd vss inp inn outp outn tp tn vbp vbn p1eb p1 p1b p2 p2b

* ---- input switches ---------------------------------------------------------
XSWP    vddl vss inp bp p1 p1b                    bootstrap_switch
XSWN    vddl vss inn bn p1 p1b                    bootstrap_switch

* ---- sampling capacitors ----------------------------------------------------
XCSP    tp   bp   cap_cmim w=36.44u l=36.44u      ; 2 pF, kT/C of 64 uV a side
XCSN    tn   bn   cap_cmim w=36.44u l=36.44u

* ---- top-plate level ---------------------------------------------------------
* The top plates are sampled against lev, which follows the input common mode
* with a slope of 0.76 to 0.83, near 0.85, the share of Cs in the top-plate
* node. At the flip most of the common part of the bottom plates' step then
* cancels, and the plates settle the hold within 0.7 to 1.45 V whatever the
* input common mode, so an ADC array joining the outputs does not take them
* below vss. The switches' gate is driven to sense, the follower's gate, and
* their source sits on lev, so their overdrive is the follower's and their
* resistance and opening instant do not move with the level.
XRLP    inp   sense vss  rhigh w=0.5u l=160u              ; 0.5 Mohm, 0.16 mV at each input through 100 ohm at full scale
XRLN    inn   sense vss  rhigh w=0.5u l=160u
XMLU    sense vbp   vdd  vdd  sg13_hv_pmos w=6.4u l=1u ng=4  ; 2.5 uA, puts sense about 0.6 V above the input common mode
XCLS    sense vss   cap_cmim w=14u l=14u                  ; 300 fF, sense dips under 0.7 V while the switch gates charge
XRLF    vdd   fdrn  vss  rppd  w=1u l=34u                 ; 9 kohm, keeps the follower under 3.5 V when lev dips at the start of track
XMLF    fdrn  sense lev  vss  sg13_hv_nmos w=4u l=0.6u    ; switch length, so its Vgs carries their threshold and body effect
XMLS    lev   vbn   vss  vss  sg13_hv_nmos w=102.4u l=3u ng=16  ; 40 uA, the plates' track current moves the overdrive a few percent

* ---- top-plate switches -----------------------------------------------------
XMTP    tp    gtop  lev  vss  sg13_hv_nmos w=32u l=0.6u ng=8   ; about 0.5 kohm at the follower's overdrive
XMTN    tn    gtop  lev  vss  sg13_hv_nmos w=32u l=0.6u ng=8
XMGP    gtop  p1eb  sense sense sg13_hv_pmos w=2u l=0.5u        ; own well on sense, so gtop reaches sense within 5 ns
XMGN    gtop  p1eb  vss  vss  sg13_hv_nmos w=4u l=0.6u         ; opens the switches 1 ns before p1 falls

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
XCWSE   sense vss cparasitic c=15f                ; level circuit to the gate inverter
XCWLV   lev  vss  cparasitic c=30f                ; level to both switches
XCWGT   gtop vss  cparasitic c=20f                ; gate line to both switches

.ends sampler
