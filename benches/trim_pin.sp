* trim_pin: current into the trim pins, every pin high
* ----------------------------------------------------------------------------
* trim_pin.sp                      current into high trim pins at 1 MS/s
* ----------------------------------------------------------------------------
* Code 63 sets every pin to vdd. Each pin's current is averaged over the ten
* clock periods from 2.1 us, as the power bench averages the supply current.
* The rshunt of signoff/fujeta.toml puts 1 Tohm from every node to ground, so
* each pin feeds vdd / 1 Tohm directly and part of its middle node's share, a
* few picoamperes that the reading includes.

.param code=63
.include harness.inc
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)

* ---- shorted input ----------------------------------------------------------
Vhp  sigp cm  0
Vhn  cm  sign 0

.control
set num_threads=1
save i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
tran 1n 12.1u 0 5n

* ---- average current into each pin ------------------------------------------
meas tran pin0 avg i(vt0) from=2.1u to=12.1u
meas tran pin1 avg i(vt1) from=2.1u to=12.1u
meas tran pin2 avg i(vt2) from=2.1u to=12.1u
meas tran pin3 avg i(vt3) from=2.1u to=12.1u
meas tran pin4 avg i(vt4) from=2.1u to=12.1u
meas tran pin5 avg i(vt5) from=2.1u to=12.1u
let into = vector(6)
let into[0] = -1e9*pin0
let into[1] = -1e9*pin1
let into[2] = -1e9*pin2
let into[3] = -1e9*pin3
let into[4] = -1e9*pin4
let into[5] = -1e9*pin5
let pin_na = vecmax(into)
let pins_na = 6*mean(into)
print pin_na pins_na
.endc
.end
