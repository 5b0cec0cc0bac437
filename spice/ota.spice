* ----------------------------------------------------------------------------
* ota.spice                          folded-cascode OTA with trim taps
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn foldp foldn vcmfb vbp vbpc vbn vbnc

* ---- tail ------------------------------------------------------------------
XMT    tailc  vbp    vdd    vdd   sg13_hv_pmos w=256u l=1u   ng=160  ; 160 trim units of 1.6u/1u, 100 uA
XMTC   tail   vbpc   tailc  vdd   sg13_hv_pmos w=256u l=1u   ng=160  ; cascode units of 1.6u/1u, vdsat 0.19 V at 125 C

* ---- input pair ------------------------------------------------------------
* The pair sits between the tail near 1.7 V and the folding nodes near 0.35 V
* and holds at most 1.3 V in full-scale steps, so it uses the 0.4 um minimum
* length to keep its gate capacitance down.
XMINP  foldn  inp    tail   tail  sg13_hv_pmos w=240u l=0.4u ng=24   ; gm/ID 17 at 27 C, WL 96 um2, Cgg 0.21 pF
XMINN  foldp  inn    tail   tail  sg13_hv_pmos w=240u l=0.4u ng=24   ; gm/ID 17 at 27 C, WL 96 um2, Cgg 0.21 pF

* ---- folding sources -------------------------------------------------------
XMBP1  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBP2  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBP3  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBP4  foldp  vcmfb  vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; common-mode quarter, same cell
XMBN1  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBN2  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBN3  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBN4  foldn  vcmfb  vss    vss   sg13_hv_nmos w=80u  l=3u   ng=12   ; common-mode quarter, same cell

* ---- nmos cascodes ---------------------------------------------------------
XMCP   outp   vbnc   foldp  vss   sg13_hv_nmos w=72u  l=1.2u ng=12   ; 75 uA, gm/gds 130 against C_fold 0.31 pF
XMCN   outn   vbnc   foldn  vss   sg13_hv_nmos w=72u  l=1.2u ng=12   ; 75 uA, gm/gds 130 against C_fold 0.31 pF

* ---- pmos loads ------------------------------------------------------------
XMLP   loadp  vbp    vdd    vdd   sg13_hv_pmos w=192u l=1u   ng=120  ; 120 trim units, 75 uA
XMLN   loadn  vbp    vdd    vdd   sg13_hv_pmos w=192u l=1u   ng=120  ; 120 trim units, 75 uA
XMLCP  outp   vbpc   loadp  vdd   sg13_hv_pmos w=192u l=1u   ng=120  ; 120 cascode units, L 1u for output resistance
XMLCN  outn   vbpc   loadn  vdd   sg13_hv_pmos w=192u l=1u   ng=120  ; 120 cascode units, L 1u for output resistance

* ---- wire loads ------------------------------------------------------------
XCWFP  foldp  vss    cparasitic c=10f
XCWFN  foldn  vss    cparasitic c=10f
XCWOP  outp   vss    cparasitic c=10f
XCWON  outn   vss    cparasitic c=10f
XCWIP  inp    vss    cparasitic c=5f
XCWIN  inn    vss    cparasitic c=5f
XCWT   tail   vss    cparasitic c=5f

.ends ota
