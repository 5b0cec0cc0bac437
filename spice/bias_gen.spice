* ----------------------------------------------------------------------------
* bias_gen.spice                     cascode bias lines and vocm
* ----------------------------------------------------------------------------

.subckt bias_gen vdd vss iref vbp vbpc vbn vbnc vocm

* ---- reference diode -------------------------------------------------------
XMRC   iref   vbnc   nref   vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75, same drain voltage
XMR    nref   iref   vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XRL    iref   vbn    vss    rppd  w=1u   l=2u                        ; line tap, no DC current

* ---- start-up --------------------------------------------------------------
* Without current the cascode gates rest at vss and no branch conducts. The
* bench then lifts iref, this device charges vbnc and the loop starts. In
* operation iref sits at least 0.4 V below vbnc, so it stays off.
XMSU   vdd    iref   vbnc   vss   sg13_hv_nmos w=0.5u  l=2u   ng=1   ; weak, only has to lift vbnc past one threshold

* ---- vbnc ------------------------------------------------------------------
* The cascode replica sits on 34 kohm, so the folding sources keep 10 uA x R
* of drain voltage with the body effect of the real cascode included.
XMP1   np1    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 trim units, 10 uA
XMP1C  vbnc   vbpc   np1    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 cascode units
XMNC   vbnc   vbnc   nrn    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XRN    nrn    vss    vss    rppd  w=0.5u l=65u                       ; 0.34 V at 10 uA, sets the folding-source margin

* ---- vbp -------------------------------------------------------------------
XMN2   nn2    vbn    vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XMN2C  vbp    vbnc   nn2    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XMPR   npr    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 trim units, diode through the cascode
XMPRC  vbp    vbpc   npr    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 cascode units

* ---- vbpc ------------------------------------------------------------------
XMN3   nn3    vbn    vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XMN3C  vbpc   vbnc   nn3    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XMPC   vbpc   vbpc   nrp    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; load cascode at 10/75
XRP    vdd    nrp    vss    rppd  w=0.5u l=65u                       ; 0.34 V at 10 uA, sets the load margin

* ---- vocm ------------------------------------------------------------------
XRV1   vdd    vocm   vss    rhigh w=0.5u l=200u                      ; 0.63 Mohm, 2.6 uA at 3.3 V
XRV2   vocm   vss    vss    rhigh w=0.5u l=200u                      ; 0.63 Mohm
XCO    vocm   vss    cap_cmim w=36.5u l=36.5u                        ; 2 pF against cmfb refresh charge

* ---- wire loads ------------------------------------------------------------
XCWBN  vbn    vss    cparasitic c=20f
XCWBC  vbnc   vss    cparasitic c=20f
XCWBP  vbp    vss    cparasitic c=20f
XCWPC  vbpc   vss    cparasitic c=20f

.ends bias_gen
