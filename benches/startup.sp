* startup: from a supply ramp to correct held samples
* ----------------------------------------------------------------------------
* startup.sp                       power-up with clock, iref and input present
* ----------------------------------------------------------------------------
* The supply ramps from 0 V over 10 us with no initial condition. The input is
* +1.5 V differential, so a dead amplifier or a common mode stuck at a rail
* cannot pass as a zero held output. The figure is the time from the supply
* reaching 90 % to the first held sample after which every sample stays
* within 5 mV of the input.

.param code=32
.include ../spice/fujeta.spice

* ---- ramped supply and reference -------------------------------------------
Vdd     vdd      0        PWL(0 0 10u {vdd})
Vref    refsup   0        {vdd}
Iref    refsup   iref     10u

* ---- clock and input --------------------------------------------------------
Vclk    clksrc   0        PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Rclk    clksrc   clk      100
Vcm     cm       0        {vdd/2}
Vhp     sigp     cm       0.75
Vhn     cm       sign     0.75
Rinp    sigp     inp      100
Rinn    sign     inn      100

* ---- trim code 32 -----------------------------------------------------------
Vt0     trim0    0        0
Vt1     trim1    0        0
Vt2     trim2    0        0
Vt3     trim3    0        0
Vt4     trim4    0        0
Vt5     trim5    0        {vdd}

* ---- macro and its 2 pF loads -----------------------------------------------
Xdut    vdd 0 inp inn outp outn clk iref trim0 trim1 trim2 trim3 trim4 trim5  fujeta
XCLP    outp     0        cap_cmim w=36.44u l=36.44u
XCLN    outn     0        cap_cmim w=36.44u l=36.44u

.control
set num_threads=1
save outp outn
tran 2n 34.1u uic
let diff = v(outp) - v(outn)

* ---- held samples after the supply passes 90 % -----------------------------
let t90 = 9e-6
let count = 24
let held = vector(count)
let times = vector(count)
let k = 0
while k < count
  let at = 10.0005e-6 + k*1e-6
  meas tran sample find diff at=$&at
  let held[k] = sample
  let times[k] = at
  let k = k + 1
end

* ---- last sample outside the limit ----------------------------------------
let error = abs(held - 1.5)
let last = -1
let k = 0
while k < count
  if error[k] > 5e-3
    let last = k
  end
  let k = k + 1
end
if last = count - 1
  echo "startup: the last held sample is still outside 5 mV, so no start-up time"
else
  let time_us = 1e6*(times[last + 1] - t90)
  print time_us
end
.endc
.end
