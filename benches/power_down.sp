* power_down: current in power-down and into high trim pins
* ----------------------------------------------------------------------------
* power_down.sp                    pin and supply currents, clock running
* ----------------------------------------------------------------------------
* Every trim pin is high. The macro runs for three periods, then pd rises and
* the system turns iref off. The currents into vdd, clk, pd, the trim pins and
* the inputs (both at the common mode) are averaged over whole clock periods,
* in operation and from 2.8 us into power-down.

.param code=63
.include harness.inc
.param pdhigh=3.3u pdlow=1 irefpd=0
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Vhp  sigp cm  0
Vhn  cm  sign 0

.control
set num_threads=1
save i(vdd) i(vclk) i(vpd) i(vcm) i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
tran 1n 8.1u 0 5n

* ---- power-down current ----------------------------------------------------
let total = i(vdd) + i(vclk) + i(vpd) + i(vcm) + i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
meas tran down_total avg total from=6.1u to=8.1u
meas tran down_vdd avg i(vdd) from=6.1u to=8.1u
let pd_ua = -1e6*down_total
let pd_vdd_ua = -1e6*down_vdd

* ---- trim pin currents, in operation and in power-down ---------------------
let pin_na = 0
let pin_run_na = 0
let pin_down_na = 0
foreach pin vt0 vt1 vt2 vt3 vt4 vt5
  meas tran run avg i($pin) from=1.1u to=3.1u
  meas tran down avg i($pin) from=6.1u to=8.1u
  let run_na = -1e9*run
  let down_na = -1e9*down
  if run_na > pin_run_na
    let pin_run_na = run_na
  end
  if down_na > pin_down_na
    let pin_down_na = down_na
  end
end
let pin_na = pin_run_na
if pin_down_na > pin_na
  let pin_na = pin_down_na
end
print pd_ua pd_vdd_ua pin_na pin_run_na pin_down_na
.endc
.end
