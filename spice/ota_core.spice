* ----------------------------------------------------------------------------
* ota_core.spice                     folded-cascode OTA with trim cells
* ----------------------------------------------------------------------------

.subckt ota_core vdd vss inp inn outp outn vcmfb vbp vbpc vbn vbnc
+ selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+ dump0 dump1 dump2 dump3 dump4 selx dumpx

* ---- tail ------------------------------------------------------------------
XMT    tailc  vbp    vdd    vdd   sg13_hv_pmos w=256u l=1u   ng=160  ; 160 units of 1.6u/1u, 100 uA, the trim unit is one of them
XMTC   tail   vbpc   tailc  vdd   sg13_hv_pmos w=256u l=1u   ng=32   ; vdsat 0.19 V at 125 C

* ---- input pair ------------------------------------------------------------
* The pair sits between the tail near 1.7 V and the folding nodes near 0.35 V
* and holds at most 1.3 V in full-scale steps, so it uses the 0.4 um minimum
* length to keep its gate capacitance down.
XMINP  foldn  inp    tail   tail  sg13_hv_pmos w=240u l=0.4u ng=24   ; gm/ID 17 at 27 C, WL 96 um2, Cgg 0.21 pF
XMINN  foldp  inn    tail   tail  sg13_hv_pmos w=240u l=0.4u ng=24   ; gm/ID 17 at 27 C, WL 96 um2, Cgg 0.21 pF

* ---- folding sources -------------------------------------------------------
XMBP1  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10   ; 31 uA, long L for gds, vdsat 0.21 V at 125 C
XMBP2  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10
XMBP3  foldp  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10
XMBP4  foldp  vcmfb  vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10   ; common-mode quarter, same cell
XMBN1  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10
XMBN2  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10
XMBN3  foldn  vbn    vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10
XMBN4  foldn  vcmfb  vss    vss   sg13_hv_nmos w=80u  l=3u   ng=10   ; common-mode quarter, same cell

* ---- nmos cascodes ---------------------------------------------------------
XMCP   outp   vbnc   foldp  vss   sg13_hv_nmos w=72u  l=1.2u ng=12   ; 75 uA, gm/gds 130 against C_fold 0.31 pF
XMCN   outn   vbnc   foldn  vss   sg13_hv_nmos w=72u  l=1.2u ng=12

* ---- pmos loads ------------------------------------------------------------
XMLP   loadp  vbp    vdd    vdd   sg13_hv_pmos w=192u l=1u   ng=24   ; 75 uA, 7.5 times the bias diode
XMLN   loadn  vbp    vdd    vdd   sg13_hv_pmos w=192u l=1u   ng=24
XMLCP  outp   vbpc   loadp  vdd   sg13_hv_pmos w=192u l=1u   ng=24   ; L 1u for output resistance
XMLCN  outn   vbpc   loadn  vdd   sg13_hv_pmos w=192u l=1u   ng=24

* ---- trim unit sources -----------------------------------------------------
* Each unit is one 1.6u/1u finger like those of XMT, placed among them, so the
* unit is I_tail/160 and follows the tail current and its gradients.
XMS0   ns0    vbp    vdd    vdd   sg13_hv_pmos w=1.6u  l=1u  ng=1    ; 1 unit of 0.63 uA
XMS1   ns1    vbp    vdd    vdd   sg13_hv_pmos w=3.2u  l=1u  ng=2    ; 2 units
XMS2   ns2    vbp    vdd    vdd   sg13_hv_pmos w=6.4u  l=1u  ng=4    ; 4 units
XMS3   ns3    vbp    vdd    vdd   sg13_hv_pmos w=12.8u l=1u  ng=8    ; 8 units
XMS4   ns4    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u  ng=16   ; 16 units
XMSX   nsx    vbp    vdd    vdd   sg13_hv_pmos w=1.6u  l=1u  ng=1    ; extra unit for codes below 32
XMC0   unit0  vbpc   ns0    vdd   sg13_hv_pmos w=1.6u  l=1u  ng=1    ; cascodes, high output resistance
XMC1   unit1  vbpc   ns1    vdd   sg13_hv_pmos w=3.2u  l=1u  ng=2
XMC2   unit2  vbpc   ns2    vdd   sg13_hv_pmos w=6.4u  l=1u  ng=4
XMC3   unit3  vbpc   ns3    vdd   sg13_hv_pmos w=12.8u l=1u  ng=8
XMC4   unit4  vbpc   ns4    vdd   sg13_hv_pmos w=25.6u l=1u  ng=16
XMCX   unitx  vbpc   nsx    vdd   sg13_hv_pmos w=1.6u  l=1u  ng=1

* ---- steering switches -----------------------------------------------------
* NMOS switches pass the 0.35 V folding nodes with full gate drive. A unit that
* is not selected is dumped to vss, so the tail current never changes.
XSP0   foldp  selp0  unit0  vss   sg13_hv_nmos w=1u    l=0.6u ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSP1   foldp  selp1  unit1  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSP2   foldp  selp2  unit2  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSP3   foldp  selp3  unit3  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSP4   foldp  selp4  unit4  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSN0   foldn  seln0  unit0  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSN1   foldn  seln1  unit1  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSN2   foldn  seln2  unit2  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSN3   foldn  seln3  unit3  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSN4   foldn  seln4  unit4  vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSNX   foldn  selx   unitx  vss   sg13_hv_nmos w=1u    l=0.6u ng=1   ; extra unit, foldn only
XSD0   unit0  dump0  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1   ; dump to vss
XSD1   unit1  dump1  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSD2   unit2  dump2  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSD3   unit3  dump3  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSD4   unit4  dump4  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1
XSDX   unitx  dumpx  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1

.ends ota_core
