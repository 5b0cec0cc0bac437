* power: supply current at 1 MS/s
* ----------------------------------------------------------------------------
* power.sp                         average vdd current over ten clock periods
* ----------------------------------------------------------------------------
* A 3.0 Vpp differential sine at 29/64 MHz keeps every switch moving. The
* reference current comes from its own bench supply and is not counted.

.param code=32
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- input sine ---------------------------------------------------------------
Vhp  sigp cm  SIN(0 0.75 453.125k)
Vhn  cm  sign SIN(0 0.75 453.125k)

.control
set num_threads=1
save i(vdd)
tran 1n 12.1u 0 5n
meas tran supply avg i(vdd) from=2.1u to=12.1u
let idd_ma = -1000*supply
print idd_ma
.endc
.end
