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
* All 19 driver inputs follow one source, each through its own 1 kOhm.
vcode codes 0 pwl(0 0 3u 0 3.001u {dvdd} 3.5u {dvdd} 3.501u 0 6.5u 0 6.501u {dvdd} 7u {dvdd} 7.001u 0)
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
vrange ranges 0 pwl(0 0 1u {dvdd} 4u {dvdd} 4.001u 0)
rrange ranges range 1k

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
tran 2n 7.5u
wrdata settle.txt v(t0) v(range) v(loadp)
.endc
.end
