* trim_codes: trim DAC output currents at codes 31, 32 and 33
* ----------------------------------------------------------------------------
* trim_codes.sp                    trim DAC currents around mid-scale
* ----------------------------------------------------------------------------
* The folding nodes are held at their operating level by two sources, whose
* currents are the currents that the DAC injects.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/bias_gen.spice
.include ../../spice/trim_dac.spice
.include ../../spice/switch_rail.spice

.param code=32
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)}

Vdd     vdd      0        3.3
Iref    vdd      iref     10u
Xbias   vdd 0 iref vbp vbpc vbn vbnc vcmi vocm  bias_gen
Vfoldp  foldp    0        0.35
Vfoldn  foldn    0        0.35
Xrail   vdd 0 vddl  switch_rail
Xdac    vdd vddl 0 foldp foldn vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5  trim_dac
Vt0     trim0    0        {bit0*3.3}
Vt1     trim1    0        {bit1*3.3}
Vt2     trim2    0        {bit2*3.3}
Vt3     trim3    0        {bit3*3.3}
Vt4     trim4    0        {bit4*3.3}
Vt5     trim5    0        {bit5*3.3}

.control
set num_threads=1
foreach code 31 32 33
  alterparam code=$code
  reset
  op
  let into_p = i(vfoldp)
  let into_n = i(vfoldn)
  echo "code $code foldp $&into_p foldn $&into_n"
end
.endc
.end
