* ----------------------------------------------------------------------------
* staircase.inc                    eight-level full-scale input staircase
* ----------------------------------------------------------------------------
* Two warm-up samples, then eight levels across the differential full scale
* fs, one a clock period, each changed 250 ns into a hold. single=1 drives inp
* alone and leaves inn at the common mode cm. order=1 plays each level after
* its opposite (l0, l7, l1, l6, l2, l5, l3, l4), with the warm-up samples at
* l7, so that an array holding the previous sample joins close to a full
* scale away.

.param single=0 fs=3.2 order=0
.param wp={single ? 1 : 0.5} wn={single ? 0 : 0.5}
.param l0={-fs/2} l1={-fs/2+fs/7} l2={-fs/2+2*fs/7} l3={-fs/2+3*fs/7}
.param l4={-fs/2+4*fs/7} l5={-fs/2+5*fs/7} l6={-fs/2+6*fs/7} l7={fs/2}
.param warmup={order ? l7 : l0}

.if (order == 1)
Vhp  sigp cm  PWL(0 {wp*warmup} 1.8505u {wp*warmup} 1.8605u {wp*l0} 2.8505u {wp*l0} 2.8605u {wp*l7}
+               3.8505u {wp*l7} 3.8605u {wp*l1} 4.8505u {wp*l1} 4.8605u {wp*l6}
+               5.8505u {wp*l6} 5.8605u {wp*l2} 6.8505u {wp*l2} 6.8605u {wp*l5}
+               7.8505u {wp*l5} 7.8605u {wp*l3} 8.8505u {wp*l3} 8.8605u {wp*l4})
Vhn  cm  sign PWL(0 {wn*warmup} 1.8505u {wn*warmup} 1.8605u {wn*l0} 2.8505u {wn*l0} 2.8605u {wn*l7}
+               3.8505u {wn*l7} 3.8605u {wn*l1} 4.8505u {wn*l1} 4.8605u {wn*l6}
+               5.8505u {wn*l6} 5.8605u {wn*l2} 6.8505u {wn*l2} 6.8605u {wn*l5}
+               7.8505u {wn*l5} 7.8605u {wn*l3} 8.8505u {wn*l3} 8.8605u {wn*l4})
.else
Vhp  sigp cm  PWL(0 {wp*l0} 2.8505u {wp*l0} 2.8605u {wp*l1} 3.8505u {wp*l1} 3.8605u {wp*l2}
+               4.8505u {wp*l2} 4.8605u {wp*l3} 5.8505u {wp*l3} 5.8605u {wp*l4}
+               6.8505u {wp*l4} 6.8605u {wp*l5} 7.8505u {wp*l5} 7.8605u {wp*l6}
+               8.8505u {wp*l6} 8.8605u {wp*l7})
Vhn  cm  sign PWL(0 {wn*l0} 2.8505u {wn*l0} 2.8605u {wn*l1} 3.8505u {wn*l1} 3.8605u {wn*l2}
+               4.8505u {wn*l2} 4.8605u {wn*l3} 5.8505u {wn*l3} 5.8605u {wn*l4}
+               6.8505u {wn*l4} 6.8605u {wn*l5} 7.8505u {wn*l5} 7.8605u {wn*l6}
+               8.8505u {wn*l6} 8.8605u {wn*l7})
.endif
