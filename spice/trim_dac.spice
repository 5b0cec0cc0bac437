* ----------------------------------------------------------------------------
* trim_dac.spice                     6-bit offset-binary folding-node trim
* ----------------------------------------------------------------------------

.subckt trim_dac vdd vss foldp foldn vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5

* ---- unit sources ----------------------------------------------------------
* Each unit copies one 1.6u/1u finger of the OTA tail from its own gate lines,
* so the unit is I_tail/160 and follows the tail current.
XMS0   ns0    vbp    vdd    vdd   sg13_hv_pmos w=1.6u  l=1u   ng=1  ; 1 unit of 0.63 uA
XMS1   ns1    vbp    vdd    vdd   sg13_hv_pmos w=3.2u  l=1u   ng=2  ; 2 units of 0.63 uA
XMS2   ns2    vbp    vdd    vdd   sg13_hv_pmos w=6.4u  l=1u   ng=4  ; 4 units of 0.63 uA
XMS3   ns3    vbp    vdd    vdd   sg13_hv_pmos w=12.8u l=1u   ng=8  ; 8 units of 0.63 uA
XMS4   ns4    vbp    vdd    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16 ; 16 units of 0.63 uA
XMSX   nsx    vbp    vdd    vdd   sg13_hv_pmos w=1.6u  l=1u   ng=1  ; extra unit for codes below 32
XMC0   unit0  vbpc   ns0    vdd   sg13_hv_pmos w=1.6u  l=1u   ng=1  ; cascode units, high output resistance
XMC1   unit1  vbpc   ns1    vdd   sg13_hv_pmos w=3.2u  l=1u   ng=2  ; cascode units, high output resistance
XMC2   unit2  vbpc   ns2    vdd   sg13_hv_pmos w=6.4u  l=1u   ng=4  ; cascode units, high output resistance
XMC3   unit3  vbpc   ns3    vdd   sg13_hv_pmos w=12.8u l=1u   ng=8  ; cascode units, high output resistance
XMC4   unit4  vbpc   ns4    vdd   sg13_hv_pmos w=25.6u l=1u   ng=16 ; cascode units, high output resistance
XMCX   unitx  vbpc   nsx    vdd   sg13_hv_pmos w=1.6u  l=1u   ng=1  ; cascode unit

* ---- steering switches -----------------------------------------------------
* NMOS switches pass the 0.35 V folding nodes with full gate drive. A unit that
* is not selected is dumped to vss, so the tail current never changes.
XSP0   foldp  selp0  unit0  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldp
XSP1   foldp  selp1  unit1  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldp
XSP2   foldp  selp2  unit2  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldp
XSP3   foldp  selp3  unit3  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldp
XSP4   foldp  selp4  unit4  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldp
XSN0   foldn  seln0  unit0  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldn
XSN1   foldn  seln1  unit1  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldn
XSN2   foldn  seln2  unit2  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldn
XSN3   foldn  seln3  unit3  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldn
XSN4   foldn  seln4  unit4  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; 25 mV at 10 uA, about 1 fF on foldn
XSNX   foldn  trim5b unitx  vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; extra unit, foldn only
XSD0   unit0  dump0  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss
XSD1   unit1  dump1  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss
XSD2   unit2  dump2  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss
XSD3   unit3  dump3  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss
XSD4   unit4  dump4  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss
XSDX   unitx  trim5  vss    vss   sg13_hv_nmos w=1u    l=0.6u ng=1  ; dump to vss

* ---- decoder ---------------------------------------------------------------
* selp = trim_i and trim5, seln = trim_i nor trim5, dump = selp nor seln
XIVP   trim5b trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XIVN   trim5b trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* bit 0
XAP0a  nand0  trim0  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAP0b  nand0  trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAN0a  nand0  trim0  nan0   vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XAN0b  nan0   trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XBP0   selp0  nand0  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XBN0   selp0  nand0  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XOP0a  nor0   trim0  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XOP0b  seln0  trim5  nor0   vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XON0a  seln0  trim0  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XON0b  seln0  trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDP0a  dnor0  selp0  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDP0b  dump0  seln0  dnor0  vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDN0a  dump0  selp0  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDN0b  dump0  seln0  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* bit 1
XAP1a  nand1  trim1  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAP1b  nand1  trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAN1a  nand1  trim1  nan1   vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XAN1b  nan1   trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XBP1   selp1  nand1  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XBN1   selp1  nand1  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XOP1a  nor1   trim1  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XOP1b  seln1  trim5  nor1   vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XON1a  seln1  trim1  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XON1b  seln1  trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDP1a  dnor1  selp1  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDP1b  dump1  seln1  dnor1  vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDN1a  dump1  selp1  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDN1b  dump1  seln1  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* bit 2
XAP2a  nand2  trim2  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAP2b  nand2  trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAN2a  nand2  trim2  nan2   vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XAN2b  nan2   trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XBP2   selp2  nand2  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XBN2   selp2  nand2  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XOP2a  nor2   trim2  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XOP2b  seln2  trim5  nor2   vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XON2a  seln2  trim2  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XON2b  seln2  trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDP2a  dnor2  selp2  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDP2b  dump2  seln2  dnor2  vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDN2a  dump2  selp2  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDN2b  dump2  seln2  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* bit 3
XAP3a  nand3  trim3  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAP3b  nand3  trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAN3a  nand3  trim3  nan3   vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XAN3b  nan3   trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XBP3   selp3  nand3  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XBN3   selp3  nand3  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XOP3a  nor3   trim3  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XOP3b  seln3  trim5  nor3   vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XON3a  seln3  trim3  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XON3b  seln3  trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDP3a  dnor3  selp3  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDP3b  dump3  seln3  dnor3  vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDN3a  dump3  selp3  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDN3b  dump3  seln3  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* bit 4
XAP4a  nand4  trim4  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAP4b  nand4  trim5  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XAN4a  nand4  trim4  nan4   vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XAN4b  nan4   trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XBP4   selp4  nand4  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XBN4   selp4  nand4  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XOP4a  nor4   trim4  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XOP4b  seln4  trim5  nor4   vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XON4a  seln4  trim4  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XON4b  seln4  trim5  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDP4a  dnor4  selp4  vdd    vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDP4b  dump4  seln4  dnor4  vdd   sg13_hv_pmos w=1u    l=0.5u ng=1  ; static hv logic, minimum size
XDN4a  dump4  selp4  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size
XDN4b  dump4  seln4  vss    vss   sg13_hv_nmos w=0.5u  l=0.6u ng=1  ; static hv logic, minimum size

* ---- wire loads ------------------------------------------------------------
XCWFP  foldp  vss    cparasitic c=5f
XCWFN  foldn  vss    cparasitic c=5f

.ends trim_dac
