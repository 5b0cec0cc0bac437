* ----------------------------------------------------------------------------
* loop.inc                         macro opened at the OTA outputs
* ----------------------------------------------------------------------------
* The blocks are connected exactly as in fujeta.spice, but the OTA drives ap
* and an, and a Tian probe (a series voltage source and a shunt current
* source on each side) joins them to outp and outn. The probe sources are
* zero at DC, so transients and operating points see the closed macro.

.include ../spice/fujeta.spice

* ---- run controls -----------------------------------------------------------
.param clklow=0 clkhigh={vdd} code=32
.param initon=1 rheld=1e15
.param vcsp=0 vcsn=0 vsensep=0 vsensen=0 vbootp=0 vbootn=0
.param vdm=0 vcm=0 idm=0 icm=0

* ---- supply, reference, clock and shorted input ----------------------------
Vdd     vdd      0        {vdd}
Vref    refsup   0        {vdd}
Iref    refsup   iref     10u
Vclk    clksrc   0        PULSE({clklow} {clkhigh} 100n 1n 1n 499n 1u)
Rclk    clksrc   clk      100
Vcm     cm       0        {vdd/2}
Rinp    cm       inp      100
Rinn    cm       inn      100
Vt5     trim5    0        {vdd}

* ---- macro opened at the OTA outputs ----------------------------------------
XPD      vdd 0 vddl 0 clkr clkinb vmid vq3 vgin pdd run hcut pdhb waking wakingb  power_down
XRAIL    vdd 0 vddl vddl vmid vq3 pdd run hcut  switch_rail
XCLOCK   vddl 0 clk vgin wakingb clkr clkinb p1eb p1 p1b p2 p2b  clock_gen
XBIAS    vdd 0 vddl iref vbp vbpc vbn vbnc vocm vmid vq3 vgin pdd hcut pdhb waking wakingb  bias_gen
XOTA     vdd 0 tn tp ap an vcmfb vbp vbpc vbn vbnc
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  ota_core
XTRIM    vgin vgin 0 0 0 0 0 0 trim5
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  trim_decoder
XCMFB    vdd 0 outp outn vcmfb vocm vbn p1 p1b p2 p2b pdd waking wakingb  cmfb
XSAMPLER vddl vdd 0 inp inn outp outn tp tn vbp vbn p1eb p1 p1b p2 p2b  sampler
XCLP     outp     0        cap_cmim w=36.44u l=36.44u
XCLN     outn     0        cap_cmim w=36.44u l=36.44u

* ---- Tian probes ------------------------------------------------------------
Vprobep  outp     ap       dc 0 ac {vcm + vdm}
Vproben  outn     an       dc 0 ac {vcm - vdm}
Iprobep  0        outp     dc 0 ac {icm + idm}
Iproben  0        outn     dc 0 ac {icm - idm}

* ---- start of the transients ------------------------------------------------
* As in harness.inc, bench switches tie the outputs, top plates and vcmfb to
* their settled levels for the first operating point and open at 50 to 60 ns.
* A bench that solves later operating points sets initon to 0 first.
Vinitc   initc    0        PWL(0 {initon} 50n {initon} 60n 0)
Vinitv   initv    0        {vdd/2}
Sinitp   outp     initv    initc 0  swinit
Sinitn   outn     initv    initc 0  swinit
Sinittp  tp       xsampler.lev  initc 0  swinit
Sinittn  tn       xsampler.lev  initc 0  swinit
Sinitfb  vcmfb    vbn      initc 0  swinit
* The power-down control's levels and state are tied as in harness.inc,
* through initd, so that every operating point has them; hcut alone follows
* initc, as its tied level is only near its own.
Vinitq1  initq1   0        {vdd/4}
Vinitm   initm    0        {vdd/2}
Vinitq3  initq3   0        {3*vdd/4}
Vinith   inith    0        {vdd/4+0.4}
Sinitq1  xpd.vq1  initq1   initd 0  swinit
Sinitm   vmid     initm    initd 0  swinit
Sinitq3  vq3      initq3   initd 0  swinit
Sinitgi  vgin     vddl     initd 0  swinit
Sinith   hcut     inith    initc 0  swinit
Sinitpb  pdhb     vdd      initd 0  swinit
Sinitru  run      initm    initd 0  swinit
Sinitpd  pdd      0        initd 0  swinit
Sinitpl  xpd.pdl  0        initd 0  swinit
Sinitrb  xpd.rstb vddl     initd 0  swinit
Sinitwk  waking   0        initd 0  swinit
Sinitwb  wakingb  vddl     initd 0  swinit
Sinitqa  xpd.qa   vddl     initd 0  swinit
Sinitqb  xpd.qb   vddl     initd 0  swinit
Sinitqc  xpd.qc   vddl     initd 0  swinit
.model swinit sw vt=0.5 vh=0.1 ron=1k roff=1e15

* The trim decoder's input in5, high at code 32, starts at vddl through a
* switch of its own that initon leaves closed. Without it, or with it open
* and a starting guess in its place, the hold operating point fell back to
* the pseudo-transient and lay 0.7 to 1.3 V from the transient at tt.
Vinitd   initd    0        PWL(0 1 50n 1 60n 0)
Sinitd5  xtrim.in5 vddl    initd 0  swinit

* ---- starting guesses of the operating points -------------------------------
* ngspice's DC homotopies can fail on this macro (the noise bench's track
* passes at 125 C still do), and its pseudo-transient fallback stops far
* from the DC solution of nodes held by 1 Gohm. A bench that solves an operating point after its transient sets
* these guesses from the transient's voltages at the same phase.
.param guess_outp={vdd/2} guess_fb=0.65 guess_tp=1.1 guess_bp={vdd/2}
.param guess_top={vdd} guess_bot=0 guess_gate=0 guess_vddl={vdd-0.27}
.nodeset v(outp)={guess_outp} v(outn)={guess_outp} v(vcmfb)={guess_fb}
.nodeset v(tp)={guess_tp} v(tn)={guess_tp} v(xsampler.bp)={guess_bp} v(xsampler.bn)={guess_bp}
.nodeset v(xsampler.xswp.top)={guess_top} v(xsampler.xswn.top)={guess_top}
.nodeset v(xsampler.xswp.gate)={guess_gate} v(xsampler.xswn.gate)={guess_gate}
.nodeset v(xsampler.xswp.bot)={guess_bot} v(xsampler.xswn.bot)={guess_bot} v(vddl)={guess_vddl}

* ---- DC paths of the charge-held nodes --------------------------------------
* Each charge-held capacitor gets 1 Gohm in series with a bench source at the
* voltage that it holds in the transient, so the small-signal analyses start
* from the clocked state instead of a floating or railed node.
Rheldcp  xsampler.bp  heldcp  {rheld} noisy=0
Vheldcp  heldcp   tp       {vcsp}
Rheldcn  xsampler.bn  heldcn  {rheld} noisy=0
Vheldcn  heldcn   tn       {vcsn}
Rheldsp  outp     heldsp   {rheld} noisy=0
Vheldsp  heldsp   vcmfb    {vsensep}
Rheldsn  outn     heldsn   {rheld} noisy=0
Vheldsn  heldsn   vcmfb    {vsensen}

