* ----------------------------------------------------------------------------
* bias_gen.spice                     cascode bias lines and vocm
* ----------------------------------------------------------------------------

.subckt bias_gen vdd vss vddl iref vbp vbpc vbn vbnc vocm vmid vq3 vgin pdd hcut pdhb waking wakingb

* ---- reference diode -------------------------------------------------------
XMRC   iref   vbnc   nref   vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75, same drain voltage
XMR    nref   iref   vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XRL    iref   vbn    vss    rppd  w=1u   l=2u                        ; line tap, no DC current

* ---- start-up --------------------------------------------------------------
* Without current the cascode gates rest at vss and no branch conducts. The
* bench then lifts iref, this device charges vbnc and the loop starts. In
* operation iref sits at least 0.4 V below vbnc, so it stays off.
XMSU   vddl   iref   vbnc   vss   sg13_hv_nmos w=10u   l=1u   ng=2   ; lifts vbnc from a few hundred mV after power-down; on vddl, as iref sits at vss in power-down

* ---- vbnc ------------------------------------------------------------------
* The cascode replica sits on 34 kohm, so the folding sources keep 10 uA x R
* of drain voltage with the body effect of the real cascode included.
XMP1   np1    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 trim units, 10 uA
XMP1C  vbnc   vbpc   np1    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 cascode units
XMNC   vbnc   vbnc   nrn    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XRN    nrn    vss    vss    rppd  w=0.5u l=65u                       ; 0.34 V at 10 uA, sets the folding-source margin

* ---- vbp -------------------------------------------------------------------
XMN2   nn2    vbn    vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XMN2C  nn2k   vbnc   nn2    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XMN2K  vbp    vq3    nn2k   vss   sg13_hv_nmos w=4u    l=0.6u        ; keeps XMN2C's drain at vq3 - Vt once vbp is lifted to vdd
XMPR   npr    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 trim units, diode through the cascode
XMPRC  vbp    vbpc   npr    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; 16 cascode units

* ---- vbpc ------------------------------------------------------------------
XMN3   nn3    vbn    vss    vss   sg13_hv_nmos w=25.6u l=3u   ng=4   ; folding quarter at 10/31.25
XMN3C  vbpc   vbnc   nn3    vss   sg13_hv_nmos w=9.6u  l=1.2u ng=2   ; folding cascode at 10/75
XMPC   vbpc   vbpc   nrp    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16  ; load cascode at 10/75
XRP    pcut2  nrp    vss    rppd  w=0.5u l=65u                       ; 0.34 V at 10 uA, sets the load margin
XMPX1  pcut1  hcut   vdd    vdd   sg13_hv_pmos w=10u   l=0.5u        ; cut in power-down, the lower one holds vmid + Vt
XMPX2  pcut2  vmid   pcut1  pcut1 sg13_hv_pmos w=10u   l=0.5u        ; 10 mV at 10 uA

* ---- vocm ------------------------------------------------------------------
XRV1   vcut2  vocm   vss    rhigh w=0.5u l=200u                      ; 0.63 Mohm, 2.6 uA at 3.3 V
XRV2   vocm   vss    vss    rhigh w=0.5u l=200u                      ; 0.63 Mohm
XCO    vocm   vss    cap_cmim w=36.5u l=36.5u                        ; 2 pF against cmfb refresh charge
XMVX1  vcut1  hcut   vdd    vdd   sg13_hv_pmos w=20u   l=0.5u ng=2   ; cut in power-down, wide so that vocm moves under 1 mV
XMVX2  vcut2  vmid   vcut1  vcut1 sg13_hv_pmos w=20u   l=0.5u ng=2

* ---- vocm start ------------------------------------------------------------
* While the macro wakes up, a divider from vddl, 22/24 of vdd, holds vocm and
* the outputs tied to it within a few tens of mV against the OTA's
* common-mode current, and draws 0.23 mA for those two periods.
XMFU   ftop   wakingb vddl  vddl  sg13_hv_pmos w=16u   l=0.5u ng=2   ; about 0.2 kohm, 3 % of its arm like XMFD
XRF1   ftop   vocm   vss    rppd  w=1u   l=22.5u                     ; 6 kohm, 10 of the 22 units
XRF2   vocm   fbot   vss    rppd  w=1u   l=27u                       ; 7.2 kohm, 12 units
XMFD   fbot   waking vss    vss   sg13_hv_nmos w=8u    l=0.6u ng=2

* ---- power-down ------------------------------------------------------------
* iref is taken to vss, vbp to vdd and vbpc to vmid, so that no current flows
* and no device holds vdd against a node at vss. vbnc rests where XMNC
* carries the leakage of XMP1, a few hundred mV above vss. vbp must reach
* vdd before vbn falls, or the tail and the steered trim units drive the
* folding nodes, which have lost their sinks, towards vdd. XMPDF lifts it
* from pdhb as soon as pd rises, XMPDP holds it from hcut, and both let go
* as hcut falls after pdd.
XMPDI  iref   pdd    vss    vss   sg13_hv_nmos w=2u    l=0.6u        ; takes the system's 10 uA if it stays on
XMPDP  vbp    vq3    hcut   vdd   sg13_hv_pmos w=2u    l=0.5u        ; from hcut, which is vdd only in power-down; off in operation, where vbp sits near vq3
XMPDF  vbp    pdhb   vdd    vdd   sg13_hv_pmos w=10u   l=0.5u        ; lifts vbp within nanoseconds of pd, before vbn falls
XMPDC  vbpc   vgin   vmid   vbpc  sg13_hv_pmos w=0.5u  l=10u         ; vbpc to vmid + Vt, weak so the bias lines cannot pull vmid

* ---- wire loads ------------------------------------------------------------
XCWBN  vbn    vss    cparasitic c=20f
XCWBC  vbnc   vss    cparasitic c=20f
XCWBP  vbp    vss    cparasitic c=20f
XCWPC  vbpc   vss    cparasitic c=20f

.ends bias_gen
