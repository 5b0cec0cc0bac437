* array: held error with the ADC's switched capacitor array on the outputs
* ----------------------------------------------------------------------------
* array.sp                         staircase with a 2 pF array joining each side
* ----------------------------------------------------------------------------
* The function bench's staircase, with the ADC's array added to the fixed
* 2 pF load of each output. The array joins its output through 100 ohm once a
* period, at a moment that steps through the window from the start of track
* to 20 ns into hold, and leaves 450 ns after the hold edge. The last level is
* held for 2 us, and its error 400 ns after the hold edge against the final
* value is the settling figure. single=1 drives inp alone with inn at vdd/2,
* and fs sets the differential full scale.
*
* Two kinds of array are modelled. previous=0 resets each array while apart
* to its own level (vocm plus levelp or leveln). previous=1 keeps what it left
* with, plus arrayshift while apart, so each join brings the previous sample;
* run it with order=1, so that each level follows its opposite.

.param code=32
.param levelp=-0.5 leveln=-0.5 previous=0 arrayshift=0
.include harness.inc

* ---- clock, held low from 10.1 us -------------------------------------------
Vclk  clkrun  0  PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Vstop clksrc clkrun PWL(0 0 10.1u 0 10.101u {-vdd} 10.6u {-vdd} 10.601u 0
+                      11.1u 0 11.101u {-vdd})

* ---- staircase --------------------------------------------------------------
.include staircase.inc

* ---- ADC arrays ---------------------------------------------------------------
* The arrays join 20 ns into hold in the two warm-up periods and jK ns from
* the hold edge that samples the K-th level played (negative in track), leave
* 450 ns after the hold edge, and stay joined through the stretched last hold.
* The previous-sample kind joins its first two levels, the bottom and the top
* with order=1, beside the hold edge and the others 20 ns into hold.
.param j0={previous ? -1 : -500} j1={previous ? 5 : 20}  j2={previous ? 20 : -250}
.param j3={previous ? 20 : 5}    j4={previous ? 20 : -100} j5={previous ? 20 : 0}
.param j6={previous ? 20 : -20}  j7={previous ? 20 : -1}
Vjoin  joinc   0      PWL(0 0 {600.5n+20n} 0 {600.5n+20n+0.1n} 1
+                      1050.5n 1 1050.6n 0
+                      {1600.5n+20n} 0 {1600.5n+20n+0.1n} 1
+                      2050.5n 1 2050.6n 0
+                      {2600.5n+j0*1n} 0 {2600.5n+j0*1n+0.1n} 1
+                      3050.5n 1 3050.6n 0
+                      {3600.5n+j1*1n} 0 {3600.5n+j1*1n+0.1n} 1
+                      4050.5n 1 4050.6n 0
+                      {4600.5n+j2*1n} 0 {4600.5n+j2*1n+0.1n} 1
+                      5050.5n 1 5050.6n 0
+                      {5600.5n+j3*1n} 0 {5600.5n+j3*1n+0.1n} 1
+                      6050.5n 1 6050.6n 0
+                      {6600.5n+j4*1n} 0 {6600.5n+j4*1n+0.1n} 1
+                      7050.5n 1 7050.6n 0
+                      {7600.5n+j5*1n} 0 {7600.5n+j5*1n+0.1n} 1
+                      8050.5n 1 8050.6n 0
+                      {8600.5n+j6*1n} 0 {8600.5n+j6*1n+0.1n} 1
+                      9050.5n 1 9050.6n 0
+                      {9600.5n+j7*1n} 0 {9600.5n+j7*1n+0.1n} 1)
.if (previous == 1)
.include previous_array.inc
.else
* Levels are clipped at the rails, so levelp=-9 leaves that array at vss.
Vlevp  levp    0      {min(max(vdd/2+levelp, 0), vdd)}
Vlevn  levn    0      {min(max(vdd/2+leveln, 0), vdd)}
Sresp  arrp    levp   0 joinc  swreset
Sresn  arrn    levn   0 joinc  swreset
.endif
Sjoinp joinp   arrp   joinc 0  swjoin
Sjoinn joinn   arrn   joinc 0  swjoin
Rjoinp outp    joinp  100
Rjoinn outn    joinn  100
XCAP   arrp    0      cap_cmim w=36.44u l=36.44u
XCAN   arrn    0      cap_cmim w=36.44u l=36.44u
.model swjoin  sw vt=0.5  vh=0.1 ron=1 roff=1e12
.model swreset sw vt=-0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save outp outn sigp sign xdut.tp xdut.tn clk
tran 1n 11.65u 0 10n
let diff = v(outp) - v(outn)
let input = v(sigp) - v(sign)

* ---- held samples against the level sampled at each hold edge ---------------
let error = vector(8)
let k = 0
while k < 8
  let at = 2.5905e-6 + k*1e-6
  meas tran level find input at=$&at
  let at = 3.0005e-6 + k*1e-6
  meas tran held find diff at=$&at
  let error[k] = held - level
  let k = k + 1
end
let held_error_mv = 1000*vecmax(abs(error))
let offset_mv = 1000*mean(error)

* ---- last level, 400 ns and 2 us after its hold edge ------------------------
meas tran early find diff at=10.0005u
meas tran final find diff at=11.6005u
let settle_error_mv = 1000*abs(early - final)

* ---- top plates after the first join ----------------------------------------
meas tran tp_min_v min v(xdut.tp) from=2.1u to=11.65u
meas tran tp_max_v max v(xdut.tp) from=2.1u to=11.65u
meas tran tn_min_v min v(xdut.tn) from=2.1u to=11.65u
meas tran tn_max_v max v(xdut.tn) from=2.1u to=11.65u

* ---- lowest plate in hold, highest in track, from 2.1 us --------------------
* Hold is clk below the middle of its swing. Points of the other phase are
* moved 99 V out of reach of the extreme.
let middle = (vecmax(v(clk)) + vecmin(v(clk)))/2
let after = time ge 2.1e-6
let hold = (v(clk) lt middle)*after
let track = (v(clk) gt middle)*after
if vecmax(v(clk)) - vecmin(v(clk)) < 1
  echo "Error: the clock does not swing, so hold and track are unknown"
  quit 1
end
if vecmax(hold)*vecmax(track) < 1
  echo "Error: no hold or no track points after 2.1 us"
  quit 1
end
let lower = v(xdut.tn) + (v(xdut.tp) - v(xdut.tn))*(v(xdut.tp) lt v(xdut.tn))
let upper = v(xdut.tn) + (v(xdut.tp) - v(xdut.tn))*(v(xdut.tp) gt v(xdut.tn))
let plate_hold_min_v = vecmin(lower + 99*(1 - hold))
let plate_track_max_v = vecmax(upper - 99*(1 - track))

* The end of track, its last 20 ns before the hold edge at 600.5 ns in each
* period, is the level the pair's inputs carry as the sample is taken; the
* whole track adds the step at its start.
let phase = time - 1e-6*floor(time/1e-6)
let late = track*(phase ge 580e-9)*(phase lt 600.5e-9)
let plate_track_end_max_v = vecmax(upper - 99*(1 - late))

* ---- input common mode covered ----------------------------------------------
let common = (v(sigp) + v(sign))/2
let cm_in_min_v = vecmin(common)
let cm_in_max_v = vecmax(common)
print held_error_mv offset_mv settle_error_mv tp_min_v tp_max_v tn_min_v tn_max_v
print plate_hold_min_v plate_track_max_v plate_track_end_max_v cm_in_min_v cm_in_max_v
.endc
.end
