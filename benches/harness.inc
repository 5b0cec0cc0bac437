* ----------------------------------------------------------------------------
* harness.inc                      supplies, clock, loads and the macro
* ----------------------------------------------------------------------------
* Each bench drives clksrc, sets the trim code and drives the input pair
* sigp/sign around the common mode cm.

.include ../spice/fujeta.spice

* ---- power-down, high from pdhigh to pdlow and from pdhigh2 to pdlow2 -------
* The default times lie far beyond every run, so pd stays low. iref carries
* irefpd while pd is first high, 10 uA as a system that leaves it on.
.param pdhigh=1 pdlow=2 pdhigh2=3 pdlow2=4 irefpd=10u
Vpd     pdsrc    0        PWL(0 0 {pdhigh} 0 {pdhigh+1n} {vdd} {pdlow} {vdd} {pdlow+1n} 0
+                             {pdhigh2} 0 {pdhigh2+1n} {vdd} {pdlow2} {vdd} {pdlow2+1n} 0)
Rpd     pdsrc    pd       100

* ---- supply and reference ---------------------------------------------------
Vdd     vdd      0        {vdd}
Vref    refsup   0        {vdd}
Iref    refsup   iref     PWL(0 10u {pdhigh} 10u {pdhigh+1n} {irefpd} {pdlow} {irefpd} {pdlow+1n} 10u)

* ---- clock through 100 ohm, 1 ns edges --------------------------------------
Rclk    clksrc   clk      100

* ---- inputs through 100 ohm a side ------------------------------------------
.param cmshift=0
Vcm     cm       0        {vdd/2+cmshift}
Rinp    sigp     inp      100
Rinn    sign     inn      100

* ---- trim code --------------------------------------------------------------
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)}
Vt0     trim0    0        {bit0*vdd}
Vt1     trim1    0        {bit1*vdd}
Vt2     trim2    0        {bit2*vdd}
Vt3     trim3    0        {bit3*vdd}
Vt4     trim4    0        {bit4*vdd}
Vt5     trim5    0        {bit5*vdd}

* ---- macro and its 2 pF loads -----------------------------------------------
Xdut    vdd 0 inp inn outp outn clk iref pd trim0 trim1 trim2 trim3 trim4 trim5  fujeta
XCLP    outp     0        cap_cmim w=36.44u l=36.44u
XCLN    outn     0        cap_cmim w=36.44u l=36.44u

* ---- settled start ----------------------------------------------------------
* The run starts in hold with the outputs at the common mode. The top plates
* and vcmfb hold only charge, so bench switches tie them, and the outputs, to
* the levels they settle at (the top-plate level, vbn where the CMFB
* balances, and vdd/2) for the operating point, and open at 50 to 60 ns,
* before the first clock edge. ngspice's DC homotopies have failed on this
* macro at some corners and mismatch draws, and its fallback, a
* pseudo-transient, ignores .ic, so a .ic start then left the outputs and
* vcmfb wherever that fallback stopped.
Vinitc  initc    0        PWL(0 1 50n 1 60n 0)
Vinitv  initv    0        {vdd/2}
Sinitp  outp        initv      initc 0  swinit
Sinitn  outn        initv      initc 0  swinit
Sinittp xdut.tp     xdut.xsampler.lev  initc 0  swinit
Sinittn xdut.tn     xdut.xsampler.lev  initc 0  swinit
Binitfb xdut.vcmfb  0          I=v(initc)*(v(xdut.vcmfb) - v(xdut.vbn) - fbstart)/1k
.model swinit sw vt=0.5 vh=0.1 ron=1k roff=1e15

* The power-down control starts at its operating levels through the same
* switches: the stack's taps at vdd/4, vdd/2 and 3vdd/4, vgin, wakingb and
* rstb at vddl, run at vmid, pdd, pdl and waking at 0, hcut near its
* level, pdhb at vdd, and the wake-up count's latches set. Without them
* ngspice's DC homotopies failed at every corner, and its pseudo-transient
* fallback at slow_cold (failure note 9.6).
Vinitq1 initq1   0        {vdd/4}
Vinitm  initm    0        {vdd/2}
Vinitq3 initq3   0        {3*vdd/4}
Vinith  inith    0        {vdd/4+0.4}
Sinitq1 xdut.xpd.vq1  initq1     initc 0  swinit
Sinitm  xdut.vmid     initm      initc 0  swinit
Sinitq3 xdut.vq3      initq3     initc 0  swinit
Sinitgi xdut.vgin     xdut.vddl  initc 0  swinit
Sinith  xdut.hcut     inith      initc 0  swinit
Sinitpb xdut.pdhb     vdd        initc 0  swinit
Sinitru xdut.run      initm      initc 0  swinit
Sinitpd xdut.pdd      0          initc 0  swinit
Sinitpl xdut.xpd.pdl  0          initc 0  swinit
Sinitrb xdut.xpd.rstb xdut.vddl  initc 0  swinit
Sinitwk xdut.waking   0          initc 0  swinit
Sinitwb xdut.wakingb  xdut.vddl  initc 0  swinit
Sinitqa xdut.xpd.qa   xdut.vddl  initc 0  swinit
Sinitqb xdut.xpd.qb   xdut.vddl  initc 0  swinit
Sinitqc xdut.xpd.qc   xdut.vddl  initc 0  swinit

* vcmfb settles 12 to 17 mV below vbn over the corners. It starts 14 mV
* below, through 1 kohm like the switches, which puts the first held common
* mode within 9 mV of its settled value in place of 55 mV.
.param fbstart=-14m

* The trim decoder's inputs start through the same switches at the levels
* that the code sets, vddl for a high bit and 0 for a low one. Without them
* the operating point fell back to the pseudo-transient in the function and
* trim_step benches at tt (failure note 4.9).
Einitd0 initd0   0        xdut.vddl  0  {bit0}
Einitd1 initd1   0        xdut.vddl  0  {bit1}
Einitd2 initd2   0        xdut.vddl  0  {bit2}
Einitd3 initd3   0        xdut.vddl  0  {bit3}
Einitd4 initd4   0        xdut.vddl  0  {bit4}
Einitd5 initd5   0        xdut.vddl  0  {bit5}
Sinitd0 xdut.xtrim.in0  initd0  initc 0  swinit
Sinitd1 xdut.xtrim.in1  initd1  initc 0  swinit
Sinitd2 xdut.xtrim.in2  initd2  initc 0  swinit
Sinitd3 xdut.xtrim.in3  initd3  initc 0  swinit
Sinitd4 xdut.xtrim.in4  initd4  initc 0  swinit
Sinitd5 xdut.xtrim.in5  initd5  initc 0  swinit

