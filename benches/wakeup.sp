* wakeup: from pd falling to correct held samples
* ----------------------------------------------------------------------------
* wakeup.sp                        wake-up with a full-scale input
* ----------------------------------------------------------------------------
* The macro runs, is powered down for 1.25 us with the clock running and the
* system's iref off, and pd falls in the middle of a track phase. The input is
* +1.6 V differential throughout. Held samples are read 400 ns after each hold
* edge from the first one after pd falls. The figure is the time from pd
* falling to the first of them after which every sample stays within 5 mV of
* the input.

.param code=32
.include harness.inc
.param pdhigh=1.1u pdlow=2.35u irefpd=0
Vclk clksrc 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Vhp  sigp cm  0.8
Vhn  cm  sign 0.8

.control
set num_threads=1
save outp outn
tran 1n 9.05u 0 5n
write wakeup.raw outp outn
let diff = v(outp) - v(outn)

* ---- held samples from the first hold edge after pd falls ----------------
let fall = 2.35e-6
let count = 7
let held = vector(count)
let times = vector(count)
let k = 0
while k < count
  let at = 3.0005e-6 + k*1e-6
  meas tran sample find diff at=$&at
  let held[k] = sample
  let times[k] = at
  let k = k + 1
end

* ---- last sample outside the limit ----------------------------------------
let error = abs(held - 1.6)
let last = -1
let k = 0
while k < count
  if error[k] > 5e-3
    let last = k
  end
  let k = k + 1
end
if last = count - 1
  echo "wakeup: the last held sample is still outside 5 mV, so no wake-up time"
else
  let wake_us = 1e6*(times[last + 1] - fall)
  let first_error_mv = 1e3*error[0]
  print wake_us first_error_mv
end
.endc
.end
