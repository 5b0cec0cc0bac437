* trim_codes: trim currents into the folding nodes at codes 31, 32 and 33
* ----------------------------------------------------------------------------
* trim_codes.sp                    trim cell currents around mid-scale
* ----------------------------------------------------------------------------
* The caller supplies the models of its process and passives, the parameter
* vdd and the temperature, and names them in its title line. The case prints
* that title and the supply and temperature that it ran at. The OTA outputs
* are held at vdd/2 and its inputs at 1.1 V, near the top plates' hold
* level, so the folding nodes sit at their operating level and each steering
* switch carries the current that it injects.

.include ../../spice/bias_gen.spice
.include ../../spice/ota_core.spice
.include ../../spice/trim_decoder.spice

.param code=32
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)}

* ---- supply, bias and rail --------------------------------------------------
Vdd     vdd      0        {vdd}
Vref    refsup   0        {vdd}
Iref    refsup   iref     10u
* The power-down control is held at its levels in operation, and vddl at
* its regulated 22/24 of vdd, by sources.
Vmid    vmid     0        {vdd/2}
Vq3     vq3      0        {3*vdd/4}
Egin    vgin     0        vddl  0  1
Vpdd    pdd      0        0
Vhcut   hcut     0        {vdd/4+0.4}
Vpdhb   pdhb     0        {vdd}
Vwake   waking   0        0
Ewakeb  wakingb  0        vddl  0  1
Xbias   vdd 0 vddl iref vbp vbpc vbn vbnc vocm vmid vq3 vgin pdd hcut pdhb waking wakingb  bias_gen
Evddl   vddl     0        vdd   0  {22/24}
Btemp   temper   0        V=temper

* ---- core at its operating point -------------------------------------------
Vout    out      0        {vdd/2}
Vin     in       0        1.1
Xcore   vdd 0 in in out out vbn vbp vbpc vbn vbnc
+       selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+       dump0 dump1 dump2 dump3 dump4 selx dumpx  ota_core
Xdec    vddl vddl 0 trim0 trim1 trim2 trim3 trim4 trim5
+       selp0 selp1 selp2 selp3 selp4 seln0 seln1 seln2 seln3 seln4
+       dump0 dump1 dump2 dump3 dump4 selx dumpx  trim_decoder

* ---- trim pins ---------------------------------------------------------------
Vt0     trim0    0        {bit0*vdd}
Vt1     trim1    0        {bit1*vdd}
Vt2     trim2    0        {bit2*vdd}
Vt3     trim3    0        {bit3*vdd}
Vt4     trim4    0        {bit4*vdd}
Vt5     trim5    0        {bit5*vdd}

.control
set num_threads=1
op
let supply = v(vdd)
let temperature = v(temper)
echo "title $curplottitle"
echo "corner supply $&supply temp $&temperature"
foreach code 31 32 33
  alterparam code=$code
  reset
  op
  let into_p = abs(@n.xcore.xsp0.nsg13_hv_nmos[ids]) + abs(@n.xcore.xsp1.nsg13_hv_nmos[ids])
  let into_p = into_p + abs(@n.xcore.xsp2.nsg13_hv_nmos[ids]) + abs(@n.xcore.xsp3.nsg13_hv_nmos[ids])
  let into_p = into_p + abs(@n.xcore.xsp4.nsg13_hv_nmos[ids])
  let into_n = abs(@n.xcore.xsn0.nsg13_hv_nmos[ids]) + abs(@n.xcore.xsn1.nsg13_hv_nmos[ids])
  let into_n = into_n + abs(@n.xcore.xsn2.nsg13_hv_nmos[ids]) + abs(@n.xcore.xsn3.nsg13_hv_nmos[ids])
  let into_n = into_n + abs(@n.xcore.xsn4.nsg13_hv_nmos[ids]) + abs(@n.xcore.xsnx.nsg13_hv_nmos[ids])
  echo "code $code foldp $&into_p foldn $&into_n"
  set p$code = $&into_p
  set n$code = $&into_n
end

* ---- figures -----------------------------------------------------------------
let unit_p = $p33 * 1e6
let unit_n = $n31 * 1e6
let leak = max(abs($p32), abs($n32)) * 1e9
echo "unit_foldp_ua = $&unit_p"
echo "unit_foldn_ua = $&unit_n"
echo "mid_leak_na = $&leak"
.endc
.end
