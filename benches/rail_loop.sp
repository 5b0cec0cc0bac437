* rail_loop: switch_rail loop gain, clock stopped and clock running
* ----------------------------------------------------------------------------
* rail_loop.sp                     regulator loop broken at its sense port
* ----------------------------------------------------------------------------
* fujeta.spice joins the rail's sense port to vddl inside the macro, so the
* blocks are connected here exactly as in fujeta.spice but with sense apart,
* and with the supplies, clock, inputs and loads of harness.inc. A transient
* with the clock running gives the average current that the macro draws from
* vddl. The loop is then measured with the clock stopped low, once as it is
* and once with that current drawn by a bench sink on vddl.
*
* The loop is broken by Tian's method. Neither side of the break is ideal
* (the divider presents 200 kohm, the rail a finite output impedance), and the
* series voltage and shunt current injections together give the loop gain
* without assuming either. The probe sources are zero at DC, so the operating
* point is that of the closed rail.

.include ../spice/fujeta.spice

* ---- run controls -----------------------------------------------------------
.param clkhigh={vdd} sink=0 vinject=0 iinject=0

* ---- supply, reference, clock and inputs ------------------------------------
Vdd      vdd      0        {vdd}
Vref     refsup   0        {vdd}
Iref     refsup   iref     10u
Vclk     clksrc   0        PULSE(0 {clkhigh} 100n 1n 1n 499n 1u)
Rclk     clksrc   clk      100
Vcm      cm       0        {vdd/2}
Vhp      sigp     cm       PULSE(-0.8 0.8 0.8505u 10n 10n 990n 2u)
Vhn      cm       sign     PULSE(-0.8 0.8 0.8505u 10n 10n 990n 2u)
Rinp     sigp     inp      100
Rinn     sign     inn      100
Vt5      trim5    0        {vdd}

* ---- macro with the rail opened at sense ------------------------------------
XPD      vdd 0 vddl 0 clkr clkinb vmid vq3 vgin pdd run hcut pdhb waking wakingb  power_down
XRAIL    vdd 0 rail sense vmid vq3 pdd run hcut  switch_rail
XCLOCK   vddl 0 clk vgin wakingb clkr clkinb p1eb p1 p1b p2 p2b  clock_gen
XBIAS    vdd 0 vddl iref vbp vbpc vbn vbnc vocm vmid vq3 vgin pdd hcut pdhb waking wakingb  bias_gen
XOTA     vdd 0 tn tp outp outn vcmfb vbp vbpc vbn vbnc
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  ota_core
XTRIM    vgin vgin 0 0 0 0 0 0 trim5
+        selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+        dump0 dump1 dump2 dump3 dump4 selx dumpx  trim_decoder
XCMFB    vdd 0 outp outn vcmfb vocm vbn p1 p1b p2 p2b pdd waking wakingb  cmfb
XSAMPLER vddl vdd 0 inp inn outp outn tp tn vbp vbn p1eb p1 p1b p2 p2b  sampler
XCLP     outp     0        cap_cmim w=36.44u l=36.44u
XCLN     outn     0        cap_cmim w=36.44u l=36.44u

* ---- load current meter and sink --------------------------------------------
Vdraw    rail     vddl     0
Isink    vddl     0        {sink}

* ---- Tian probe -------------------------------------------------------------
Vprobe   sense    rail     dc 0 ac {vinject}
Iprobe   0        sense    dc 0 ac {iinject}

* ---- settled start ----------------------------------------------------------
* As in harness.inc, bench switches tie the outputs, top plates, vcmfb and
* the trim decoder's high input in5 to their settled levels for the operating
* point and open at 50 to 60 ns.
Vinitc   initc    0        PWL(0 1 50n 1 60n 0)
Vinitv   initv    0        {vdd/2}
Sinitp   outp     initv    initc 0  swinit
Sinitn   outn     initv    initc 0  swinit
Sinittp  tp       xsampler.lev  initc 0  swinit
Sinittn  tn       xsampler.lev  initc 0  swinit
Sinitfb  vcmfb    vbn      initc 0  swinit
Vinitq1  initq1   0        {vdd/4}
Vinitm   initm    0        {vdd/2}
Vinitq3  initq3   0        {3*vdd/4}
Vinith   inith    0        {vdd/4+0.4}
Sinitq1  xpd.vq1  initq1   initc 0  swinit
Sinitm   vmid     initm    initc 0  swinit
Sinitq3  vq3      initq3   initc 0  swinit
Sinitgi  vgin     vddl     initc 0  swinit
Sinith   hcut     inith    initc 0  swinit
Sinitpb  pdhb     vdd      initc 0  swinit
Sinitru  run      initm    initc 0  swinit
Sinitpd  pdd      0        initc 0  swinit
Sinitpl  xpd.pdl  0        initc 0  swinit
Sinitrb  xpd.rstb vddl     initc 0  swinit
Sinitwk  waking   0        initc 0  swinit
Sinitwb  wakingb  vddl     initc 0  swinit
Sinitqa  xpd.qa   vddl     initc 0  swinit
Sinitqb  xpd.qb   vddl     initc 0  swinit
Sinitqc  xpd.qc   vddl     initc 0  swinit
.model swinit sw vt=0.5 vh=0.1 ron=1k roff=1e15

* ---- operating points ---------------------------------------------------------
* With the power-down control in place, ngspice's DC homotopies failed on this
* deck at tt and slow_cold, and so did its pseudo-transient fallback at its
* default 100 ns step. Each operating point here comes from the
* pseudo-transient alone, 20 us in 10 ns steps, which converged to the
* homotopies' solution where those converged (failure note 9.6). A reset
* drops the setting, so it follows every reset.
.control
set num_threads=1
optran 0 0 0 10n 20u 0
save vddl rail sense i(vdraw) i(vprobe)

* ---- vddl current with the clock running ------------------------------------
* The last five periods give the average. The two periods before them must
* agree within 2 %, or the rail has not settled from the step between the
* stopped and the running load.
tran 1n 8.1u 0 5n
let draw = -1
meas tran draw avg i(vdraw) from=3.1u to=8.1u
let early = -1
meas tran early avg i(vdraw) from=1.1u to=3.1u
let level = -1
meas tran level avg v(vddl) from=3.1u to=8.1u
if draw <= 0
  echo "Error: no average vddl current"
  quit 1
end
if early <= 0
  echo "Error: no vddl current over the second and third periods"
  quit 1
end
if level <= 0
  echo "Error: no average vddl level"
  quit 1
end
if abs(early - draw) > 0.02*draw
  echo "Error: the vddl current has not settled"
  quit 1
end
let sink_running_ua = 1e6*draw
let vddl_running_v = level

* ---- loop, clock stopped and then running -----------------------------------
* For the running clock the operating point with the sink must land on the
* running clock's average vddl, within 10 mV, for the sink to stand for the
* running load.
alterparam clkhigh=0
foreach pass 0 1
  set state = stopped
  if $pass = 1
    set state = running
    let value = tran1.draw
    alterparam sink=$&value
    reset
    optran 0 0 0 10n 20u 0
    op
    let vddl_sink_v = v(vddl)
    if abs(vddl_sink_v - tran1.vddl_running_v) > 10e-3
      echo "Error: the sink leaves vddl more than 10 mV from the running average"
      quit 1
    end
    set vddl_sink = $&vddl_sink_v
  end

  alterparam iinject=0
  alterparam vinject=1
  reset
  optran 0 0 0 10n 20u 0
  ac dec 40 10 10G
  let returned = -v(rail)/v(sense)
  set voltageplot = $curplot
  alterparam vinject=0
  alterparam iinject=1
  reset
  optran 0 0 0 10n 20u 0
  ac dec 40 10 10G
  let into = i(vprobe)
  let current_ratio = into/(1 - into)
  let voltage_ratio = {$voltageplot}.returned
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let gain = abs(loop)
  let phase = 180/pi*cph(loop)
  let dc_gain = -1
  meas ac dc_gain find gain at=10
  let unity = -1
  meas ac unity when gain=1 fall=1
  if dc_gain <= 1
    echo "Error: no loop gain above 1 at 10 Hz, clock $state"
    quit 1
  end
  if unity <= 0
    echo "Error: the loop gain never falls through 1, clock $state"
    quit 1
  end
  let phase_unity = 1e3
  meas ac phase_unity find phase at=unity
  if phase_unity > 999
    echo "Error: no phase at the crossover, clock $state"
    quit 1
  end
  let gain_db = 20*log10(dc_gain)
  let unity_mhz = unity/1e6
  let margin = 180 + phase_unity
  set gain_$state = $&gain_db
  set unity_$state = $&unity_mhz
  set pm_$state = $&margin

  * Gain margin at the first point past -180 deg, where there is one.
  let k = 0
  let past = -1
  while k < length(phase)
    if phase[k] < -180
      let past = k
      break
    end
    let k = k + 1
  end
  if past >= 0
    let gm = -20*log10(gain[past])
    echo "gm_db_$state = $&gm"
  else
    echo "The $state loop's phase stays above -180 deg up to 10 GHz"
  end
end

* ---- figures ----------------------------------------------------------------
let sink_running_ua = tran1.sink_running_ua
let vddl_running_v = tran1.vddl_running_v
echo "sink_running_ua = $&sink_running_ua"
echo "vddl_running_v = $&vddl_running_v"
echo "vddl_sink_v = $vddl_sink"
echo "gain_stopped_db = $gain_stopped"
echo "unity_stopped_mhz = $unity_stopped"
echo "pm_stopped_deg = $pm_stopped"
echo "gain_running_db = $gain_running"
echo "unity_running_mhz = $unity_running"
echo "pm_running_deg = $pm_running"
.endc
.end
