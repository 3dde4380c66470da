Alodac settling: full-scale steps 0 to 255 and back at 2 MS/s in both ranges
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp
.include circuits/alodac_core.sp

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10meg
cref iref 0 5p

* CODE AND RANGE
* All 19 driver inputs follow one source, each through its own 1 kOhm. The first step waits
* until 3 us, because the full-scale current comes within 0.1 LSB of its final value only 2.7
* to 2.8 us after the supply ramp starts. The 200 uA steps start 2.05 us after the RANGE edge,
* outside the 2 us range-change budget.
vcode codes 0 pwl(0 0 3u 0 3.001u {dvdd} 3.5u {dvdd} 3.501u 0 6.1u 0 6.101u {dvdd} 6.6u {dvdd} 6.601u 0)
rt0 codes t0 1k
rt1 codes t1 1k
rt2 codes t2 1k
rt3 codes t3 1k
rt4 codes t4 1k
rt5 codes t5 1k
rt6 codes t6 1k
rt7 codes t7 1k
rt8 codes t8 1k
rt9 codes t9 1k
rt10 codes t10 1k
rt11 codes t11 1k
rt12 codes t12 1k
rt13 codes t13 1k
rt14 codes t14 1k
rb0 codes b0 1k
rb1 codes b1 1k
rb2 codes b2 1k
rb3 codes b3 1k
vrange ranges 0 pwl(0 0 1u {dvdd} 4.05u {dvdd} 4.051u 0)
rrange ranges range 1k

* STEP GUIDE
* Each PWL corner is a breakpoint, and ngspice cuts its step after every breakpoint. These
* corners, closer together early on, keep the step under 1 ns while the output slews after
* each code edge. With the 50 ns ceiling alone the steps grew to 20 ns there and the rise
* read 2.4 ns short at tt. With the guide the first rise at fast_hot reads 151.65 ns, and
* 151.87 ns with a 1 ns ceiling. The node drives nothing.
vguide guide 0 pwl(0 0 3004n 1 3005n 0 3006n 1 3007.5n 0 3009n 1 3010.5n 0 3012n 1 3014n 0 3016.5n 1 3019n 0 3021.5n 1 3024.5n 0 3028n 1 3032n 0
+ 3036.5n 1 3041.5n 0 3047n 1 3053n 0 3060n 1 3067.5n 0 3076n 1 3086n 0 3096.5n 1 3108.5n 0 3122n 1 3137n 0 3155n 1
+ 3504n 0 3505n 1 3506n 0 3507.5n 1 3509n 0 3510.5n 1 3512n 0 3514n 1 3516.5n 0 3519n 1 3521.5n 0 3524.5n 1 3528n 0 3532n 1
+ 3536.5n 0 3541.5n 1 3547n 0 3553n 1 3560n 0 3567.5n 1 3576n 0 3586n 1 3596.5n 0 3608.5n 1 3622n 0 3637n 1 3655n 0
+ 6104n 1 6105n 0 6106n 1 6107.5n 0 6109n 1 6110.5n 0 6112n 1 6114n 0 6116.5n 1 6119n 0 6121.5n 1 6124.5n 0 6128n 1 6132n 0
+ 6136.5n 1 6141.5n 0 6147n 1 6153n 0 6160n 1 6167.5n 0 6176n 1 6186n 0 6196.5n 1 6208.5n 0 6222n 1 6237n 0 6255n 1
+ 6604n 0 6605n 1 6606n 0 6607.5n 1 6609n 0 6610.5n 1 6612n 0 6614n 1 6616.5n 0 6619n 1 6621.5n 0 6624.5n 1 6628n 0 6632n 1
+ 6636.5n 0 6641.5n 1 6647n 0 6653n 1 6660n 0 6667.5n 1 6676n 0 6686n 1 6696.5n 0 6708.5n 1 6722n 0 6737n 1 6755n 0)
rguide guide 0 1meg

* DUT AND LOADS
xdut avdd dvdd 0 iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ioutp ioutn alodac_core
vmp ioutp loadp 0
rlp loadp 0 1.8k
clp loadp 0 10p
vmn ioutn loadn 0
rln loadn 0 1.8k
cln loadn 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(t0) v(range) v(loadp)
tran 2n 7.1u 0 50n
wrdata settle.txt v(t0) v(range) v(loadp)
.endc
.end
