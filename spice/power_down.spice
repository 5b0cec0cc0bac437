* ----------------------------------------------------------------------------
* power_down.spice                 power-down control and wake-up count
* ----------------------------------------------------------------------------
* In power-down vddl is at vss, so the control that must outlive it runs on
* mid-levels of vdd (vq1, vmid, vq3) from a diode stack, and switches off
* nothing that would leave vdd across one device.

.subckt power_down vdd vss vddl pd clkr clkinb vmid vq3 vgin pdd run hcut pdhb waking wakingb

* ---- mid-levels -------------------------------------------------------------
* Four diodes, each in its own well, share vdd evenly: 2 nA at slow_cold,
* 0.18 uA at fast_hot (ngspice op of the stack alone). Only gates and
* leakage load the taps.
XMK3   vq3    vq3    vdd    vdd    sg13_hv_pmos w=1u   l=10u         ; long, the stack is the largest current left in power-down
XMK2   vmid   vmid   vq3    vq3    sg13_hv_pmos w=1u   l=10u
XMK1   vq1    vq1    vmid   vmid   sg13_hv_pmos w=1u   l=10u
XMK0   vss    vss    vq1    vq1    sg13_hv_pmos w=1u   l=10u
XCK3   vq3    vss    cap_cmim w=14u l=14u                            ; 0.3 pF, holds the pd input's gate
XCKM   vmid   vss    cap_cmim w=26u l=26u                            ; 1 pF, carries the charge of vgin and run edges
XCK1   vq1    vss    cap_cmim w=14u l=14u                            ; 0.3 pF, holds the hcut clamp's gate

* ---- pin gate level --------------------------------------------------------
* vgin follows vddl in operation and sits a threshold below vq3 once vddl has
* gone. It gates the pins' pass devices and supplies the trim decoder, so in
* power-down a high pin holds at most vdd - vgin from drain to gate and the
* steering switches stay on, which keeps the trim units' nodes off vdd.
XMGL   vgin   vmid   vddl   vgin   sg13_hv_pmos w=2u   l=0.5u        ; on while vddl is above vmid + Vt
XMGF   vdd    vq3    vgin   vss    sg13_hv_nmos w=1u   l=0.6u        ; follower, off while vgin is at vddl

* ---- pd input and its delayed copy -----------------------------------------
XMPDI  pd     vq3    pdl    vss    sg13_hv_nmos w=2u   l=0.6u        ; passes the pin up to vq3 - Vt, 1.4 to 1.8 V
XRPDD  pdl    pdd    vss    rhigh  w=0.5u l=63u                      ; 200 kohm
XCPDD  pdd    vss    cap_cmim w=18u l=18u                            ; 0.5 pF, the pulls turn on about 50 ns after pd
XMRUP  run    pdd    vmid   vmid   sg13_hv_pmos w=1u   l=2u          ; run is vmid in operation and vss in power-down
XMRUN  run    pdd    vss    vss    sg13_hv_nmos w=2u   l=0.6u        ; wins over the pull-up while pdd sits below vmid

* ---- divider cut level -------------------------------------------------------
* hcut sits a threshold above vq1 in operation, so the cut devices on vdd have
* 1.4 to 2 V of gate drive, and goes to vdd once run falls.
XMHUP  hcut   vmid   vdd    vdd    sg13_hv_pmos w=0.5u l=20u         ; about 1 uA into the chain in operation, none in power-down
XMHCL  hcut   vq1    hmid   hcut   sg13_hv_pmos w=2u   l=0.5u        ; clamp, hcut stays above vq1 + Vt
XMHCA  hmid   vmid   hlow   vss    sg13_hv_nmos w=2u   l=0.6u        ; cascode, hlow stays below vmid - Vt
XMHCB  hlow   run    vss    vss    sg13_hv_nmos w=2u   l=0.6u

* ---- bias cut level -----------------------------------------------------------
* pdhb sits at vdd in operation and falls to a threshold above vq1 as soon as
* pd rises, ahead of pdd, so that vbp lifts the PMOS current sources off
* before the NMOS bias lines fall. Its pull-up is gated by hcut, so it is off
* in power-down and lets pdhb rise only when the bias is released.
XMQUP  pdhb   hcut   vdd    vdd    sg13_hv_pmos w=0.5u l=4u          ; weak, loses to the pull-down until hcut has risen
XMQCL  pdhb   vq1    qmid   pdhb   sg13_hv_pmos w=2u   l=0.5u        ; clamp, pdhb stays above vq1 + Vt
XMQCA  qmid   vmid   qlow   vss    sg13_hv_nmos w=2u   l=0.6u        ; cascode, qlow stays below vmid - Vt
XMQCB  qlow   pdl    vss    vss    sg13_hv_nmos w=2u   l=0.6u

* ---- count reset -------------------------------------------------------------
* pd clears rstb at once. After power-down it follows vddl only through a weak
* device into 1 pF, so the count starts about 0.5 us after vddl is back.
XMNRU  rstb   vss    vddl   vddl   sg13_hv_pmos w=0.5u l=8u          ; weak pull-up, 1 uA only while pd is high
XCNRU  rstb   vss    cap_cmim w=26u l=26u                            ; 1 pF
XMNRP  rstb   pdl    vss    vss    sg13_hv_nmos w=2u   l=0.6u
XMNIP  rstv   rstb   vddl   vddl   sg13_hv_pmos w=1u   l=0.5u
XMNIN  rstv   rstb   vss    vss    sg13_hv_nmos w=0.5u l=0.6u

* ---- wake-up count ---------------------------------------------------------
* Three set-only latches: a on the first clock high, b on the low after it and
* c on the next high, so track restarts on a rising clk edge one and a half
* to two periods after the reset ends.
XMAP   qa     qan    vddl   vddl   sg13_hv_pmos w=0.5u l=1u          ; weak latch pairs, the set and reset stacks win
XMAN   qa     qan    vss    vss    sg13_hv_nmos w=0.5u l=1u
XMANP  qan    qa     vddl   vddl   sg13_hv_pmos w=0.5u l=1u
XMANN  qan    qa     vss    vss    sg13_hv_nmos w=0.5u l=1u
XMAS1  qan    clkr   sa     vss    sg13_hv_nmos w=2u   l=0.6u
XMAS2  sa     rstb   vss    vss    sg13_hv_nmos w=2u   l=0.6u
XMAR   qa     rstv   vss    vss    sg13_hv_nmos w=2u   l=0.6u

XMBP   qb     qbn    vddl   vddl   sg13_hv_pmos w=0.5u l=1u
XMBN   qb     qbn    vss    vss    sg13_hv_nmos w=0.5u l=1u
XMBNP  qbn    qb     vddl   vddl   sg13_hv_pmos w=0.5u l=1u
XMBNN  qbn    qb     vss    vss    sg13_hv_nmos w=0.5u l=1u
XMBS1  qbn    clkinb sb1    vss    sg13_hv_nmos w=2u   l=0.6u
XMBS2  sb1    qa     sb2    vss    sg13_hv_nmos w=2u   l=0.6u
XMBS3  sb2    rstb   vss    vss    sg13_hv_nmos w=2u   l=0.6u
XMBR   qb     rstv   vss    vss    sg13_hv_nmos w=2u   l=0.6u

XMCP   qc     qcn    vddl   vddl   sg13_hv_pmos w=0.5u l=1u
XMCN   qc     qcn    vss    vss    sg13_hv_nmos w=0.5u l=1u
XMCNP  qcn    qc     vddl   vddl   sg13_hv_pmos w=0.5u l=1u
XMCNN  qcn    qc     vss    vss    sg13_hv_nmos w=0.5u l=1u
XMCS1  qcn    clkr   sc1    vss    sg13_hv_nmos w=2u   l=0.6u
XMCS2  sc1    qb     sc2    vss    sg13_hv_nmos w=2u   l=0.6u
XMCS3  sc2    rstb   vss    vss    sg13_hv_nmos w=2u   l=0.6u
XMCR   qc     rstv   vss    vss    sg13_hv_nmos w=2u   l=0.6u

* ---- waking drivers ----------------------------------------------------------
XMWBP  wakingb qcn   vddl   vddl   sg13_hv_pmos w=4u   l=0.5u        ; drives the clock gate, switches and vocm start
XMWBN  wakingb qcn   vss    vss    sg13_hv_nmos w=2u   l=0.6u
XMWP   waking wakingb vddl  vddl   sg13_hv_pmos w=4u   l=0.5u
XMWN   waking wakingb vss   vss    sg13_hv_nmos w=2u   l=0.6u

* ---- wire loads ------------------------------------------------------------
* The latch and count nodes carry only the gates of minimum devices. Without
* their wire loads, ngspice's time step collapsed where pd reset the count at
* slow_cold.
XCWQA  qa     vss    cparasitic c=10f
XCWQAN qan    vss    cparasitic c=10f
XCWQB  qb     vss    cparasitic c=10f
XCWQBN qbn    vss    cparasitic c=10f
XCWQC  qc     vss    cparasitic c=10f
XCWQCN qcn    vss    cparasitic c=10f
XCWSA  sa     vss    cparasitic c=5f
XCWSB1 sb1    vss    cparasitic c=5f
XCWSB2 sb2    vss    cparasitic c=5f
XCWSC1 sc1    vss    cparasitic c=5f
XCWSC2 sc2    vss    cparasitic c=5f
XCWRV  rstv   vss    cparasitic c=10f
XCWWK  waking vss    cparasitic c=30f                                ; to the clock gate, cmfb and bias_gen
XCWWB  wakingb vss   cparasitic c=30f

.ends power_down
