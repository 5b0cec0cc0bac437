* ----------------------------------------------------------------------------
* trim_dac.spice                     6-bit offset-binary folding-node trim
* ----------------------------------------------------------------------------

.subckt trim_dac vdd vddl vss foldp foldn vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5

* ---- unit sources ----------------------------------------------------------
* Each unit copies one 1.6u/1u finger of the OTA tail from its own gate lines,
* so the unit is I_tail/160 and follows the tail current.
XMS0   ns0    vbp    vdd    vdd    sg13_hv_pmos  w=1.6u  l=1u    ng=1   ; 1 unit of 0.63 uA
XMS1   ns1    vbp    vdd    vdd    sg13_hv_pmos  w=3.2u  l=1u    ng=2   ; 2 units of 0.63 uA
XMS2   ns2    vbp    vdd    vdd    sg13_hv_pmos  w=6.4u  l=1u    ng=4   ; 4 units of 0.63 uA
XMS3   ns3    vbp    vdd    vdd    sg13_hv_pmos  w=12.8u l=1u    ng=8   ; 8 units of 0.63 uA
XMS4   ns4    vbp    vdd    vdd    sg13_hv_pmos  w=25.6u l=1u    ng=16  ; 16 units of 0.63 uA
XMSX   nsx    vbp    vdd    vdd    sg13_hv_pmos  w=1.6u  l=1u    ng=1   ; extra unit for codes below 32
XMC0   unit0  vbpc   ns0    vdd    sg13_hv_pmos  w=1.6u  l=1u    ng=1   ; cascode units, high output resistance
XMC1   unit1  vbpc   ns1    vdd    sg13_hv_pmos  w=3.2u  l=1u    ng=2   ; cascode units, high output resistance
XMC2   unit2  vbpc   ns2    vdd    sg13_hv_pmos  w=6.4u  l=1u    ng=4   ; cascode units, high output resistance
XMC3   unit3  vbpc   ns3    vdd    sg13_hv_pmos  w=12.8u l=1u    ng=8   ; cascode units, high output resistance
XMC4   unit4  vbpc   ns4    vdd    sg13_hv_pmos  w=25.6u l=1u    ng=16  ; cascode units, high output resistance
XMCX   unitx  vbpc   nsx    vdd    sg13_hv_pmos  w=1.6u  l=1u    ng=1   ; cascode unit

* ---- steering switches -----------------------------------------------------
* NMOS switches pass the 0.35 V folding nodes with full gate drive. A unit that
* is not selected is dumped to vss, so the tail current never changes.
XSP0   foldp  selp0  unit0  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSP1   foldp  selp1  unit1  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSP2   foldp  selp2  unit2  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSP3   foldp  selp3  unit3  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSP4   foldp  selp4  unit4  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldp
XSN0   foldn  seln0  unit0  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldn
XSN1   foldn  seln1  unit1  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldn
XSN2   foldn  seln2  unit2  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldn
XSN3   foldn  seln3  unit3  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldn
XSN4   foldn  seln4  unit4  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; 25 mV at 10 uA, about 1 fF on foldn
XSNX   foldn  inb5   unitx  vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; extra unit, foldn only
XSD0   unit0  dump0  vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss
XSD1   unit1  dump1  vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss
XSD2   unit2  dump2  vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss
XSD3   unit3  dump3  vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss
XSD4   unit4  dump4  vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss
XSDX   unitx  in5    vss    vss    sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; dump to vss

* ---- input level shift -----------------------------------------------------
* The pins swing to vdd. Each enters through an rhigh divider to 0.85 of the
* pin, 3.06 V at 3.6 V, so that no decoder gate holds the full supply, which
* at 3.6 V sits exactly at the device limit. At 3.0 V a high pin gives
* 2.55 V, within a threshold of vddl, so the decoder draws no static current.
* A high pin feeds up to 5 uA (fast rhigh at 125 C). An NMOS pass device gated
* by vddl with a keeper did the same without pin current, but with its gate on
* the regulated rail the macro's operating point failed to converge at some
* corners and mismatch draws.
XRT0   trim0  in0    vss    rhigh w=0.5u  l=56u                 ; 176 kohm, top of the 0.85 divider
XRB0   in0    vss    vss    rhigh w=0.5u  l=317u                ; 1 Mohm, same width so the ratio tracks
XIP0   inb0   in0    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; static logic on vddl, minimum size
XIN0   inb0   in0    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XRT1   trim1  in1    vss    rhigh w=0.5u  l=56u
XRB1   in1    vss    vss    rhigh w=0.5u  l=317u
XIP1   inb1   in1    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN1   inb1   in1    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XRT2   trim2  in2    vss    rhigh w=0.5u  l=56u
XRB2   in2    vss    vss    rhigh w=0.5u  l=317u
XIP2   inb2   in2    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN2   inb2   in2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XRT3   trim3  in3    vss    rhigh w=0.5u  l=56u
XRB3   in3    vss    vss    rhigh w=0.5u  l=317u
XIP3   inb3   in3    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN3   inb3   in3    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XRT4   trim4  in4    vss    rhigh w=0.5u  l=56u
XRB4   in4    vss    vss    rhigh w=0.5u  l=317u
XIP4   inb4   in4    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN4   inb4   in4    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XRT5   trim5  in5    vss    rhigh w=0.5u  l=56u
XRB5   in5    vss    vss    rhigh w=0.5u  l=317u
XIP5   inb5   in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XIN5   inb5   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* ---- decoder ---------------------------------------------------------------
* selp = trim_i and trim5, seln = trim_i nor trim5, dump = selp nor seln

* bit 0
XAP0a  nand0  in0    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP0b  nand0  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN0a  nand0  in0    nan0   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN0b  nan0   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP0   selp0  nand0  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN0   selp0  nand0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP0a  nor0   in0    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP0b  seln0  in5    nor0   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON0a  seln0  in0    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON0b  seln0  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP0a  dnor0  selp0  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP0b  dump0  seln0  dnor0  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN0a  dump0  selp0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN0b  dump0  seln0  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 1
XAP1a  nand1  in1    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP1b  nand1  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN1a  nand1  in1    nan1   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN1b  nan1   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP1   selp1  nand1  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN1   selp1  nand1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP1a  nor1   in1    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP1b  seln1  in5    nor1   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON1a  seln1  in1    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON1b  seln1  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP1a  dnor1  selp1  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP1b  dump1  seln1  dnor1  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN1a  dump1  selp1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN1b  dump1  seln1  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 2
XAP2a  nand2  in2    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP2b  nand2  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN2a  nand2  in2    nan2   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN2b  nan2   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP2   selp2  nand2  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN2   selp2  nand2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP2a  nor2   in2    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP2b  seln2  in5    nor2   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON2a  seln2  in2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON2b  seln2  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP2a  dnor2  selp2  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP2b  dump2  seln2  dnor2  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN2a  dump2  selp2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN2b  dump2  seln2  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 3
XAP3a  nand3  in3    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP3b  nand3  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN3a  nand3  in3    nan3   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN3b  nan3   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP3   selp3  nand3  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN3   selp3  nand3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP3a  nor3   in3    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP3b  seln3  in5    nor3   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON3a  seln3  in3    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON3b  seln3  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP3a  dnor3  selp3  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP3b  dump3  seln3  dnor3  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN3a  dump3  selp3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN3b  dump3  seln3  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* bit 4
XAP4a  nand4  in4    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAP4b  nand4  in5    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XAN4a  nand4  in4    nan4   vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XAN4b  nan4   in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XBP4   selp4  nand4  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XBN4   selp4  nand4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XOP4a  nor4   in4    vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XOP4b  seln4  in5    nor4   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XON4a  seln4  in4    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XON4b  seln4  in5    vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDP4a  dnor4  selp4  vddl   vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDP4b  dump4  seln4  dnor4  vddl   sg13_hv_pmos  w=1u    l=0.5u  ng=1
XDN4a  dump4  selp4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
XDN4b  dump4  seln4  vss    vss    sg13_hv_nmos  w=0.5u  l=0.6u  ng=1

* ---- wire loads ------------------------------------------------------------
XCWFP  foldp  vss    cparasitic c=5f
XCWFN  foldn  vss    cparasitic c=5f

.ends trim_dac
