* startup: from a supply ramp to correct held samples
* ----------------------------------------------------------------------------
* startup.sp                       power-up with clock, iref and input present
* ----------------------------------------------------------------------------
* The supply ramps from 0 V over 10 us with no initial condition. The input is
* +1.5 V differential, so a dead amplifier or a common mode stuck at a rail
* cannot pass as a zero held output. Held samples are read in every clock
* period from the first one of the ramp. The figure is the time from the
* supply reaching 90 % to the first held sample after which every sample stays
* within 5 mV of the input, and is zero when that sample comes before the 90 %
* point. ready_us and ready_supply_v give its time from the ramp's start and
* the supply there.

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

* ---- power-down low ----------------------------------------------------------
Vpd     pd       0        0

* ---- trim code 32 -----------------------------------------------------------
Vt0     trim0    0        0
Vt1     trim1    0        0
Vt2     trim2    0        0
Vt3     trim3    0        0
Vt4     trim4    0        0
Vt5     trim5    0        {vdd}

* ---- macro and its 2 pF loads -----------------------------------------------
Xdut    vdd 0 inp inn outp outn clk iref pd trim0 trim1 trim2 trim3 trim4 trim5  fujeta
XCLP    outp     0        cap_cmim w=36.44u l=36.44u
XCLN    outn     0        cap_cmim w=36.44u l=36.44u

.control
set num_threads=1
save outp outn vdd
tran 2n 34.1u uic
let diff = v(outp) - v(outn)

* ---- held samples from the first clock period -------------------------------
let t90 = 9e-6
let count = 33
let held = vector(count)
let times = vector(count)
let supply = vector(count)
let k = 0
while k < count
  let at = 1.0005e-6 + k*1e-6
  meas tran sample find diff at=$&at
  meas tran level find v(vdd) at=$&at
  let held[k] = sample
  let times[k] = at
  let supply[k] = level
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
  let ready_us = 1e6*times[last + 1]
  let ready_supply_v = supply[last + 1]
  let time_us = ready_us - 1e6*t90
  if time_us < 0
    let time_us = 0
  end
  print time_us ready_us ready_supply_v
end
.endc
.end
