Alodac range ratio: full scale of both ranges at code 255, with the array's supply mesh as drawn and doubled
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp
.include circuits/alodac_core.sp

.param rail_scale=1

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 5p

* CODE 255
vcode codes 0 {dvdd}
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
vrange rangesrc 0 {dvdd}
rrange rangesrc range 1k

* DUT AND LOADS
xdut avdd dvdd 0 iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ioutp ioutn alodac_core rail={rail_scale}
vmp ioutp loadp 0
rlp loadp 0 1.8k
clp loadp 0 10p
vmn ioutn loadn 0
rln loadn 0 1.8k
cln loadn 0 10p

.control
set num_threads=1

* MESH AS DRAWN
op
let x = i(vmp) * 1e6
set fs_hi = "$&x"

* drop from the AVDD pin to the lowest column supply piece
let pieces = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pieces[$k] = v(xdut.avdd{$k})
end
let x = (v(avdd) - vecmin(pieces)) * 1e3
set drop_mv = "$&x"
let x = v(iref)
set viref_hi = "$&x"
alter vrange dc=0
op
let x = i(vmp) * 1e6
set fs_lo = "$&x"
let x = v(iref)
set viref_lo = "$&x"
let ratio = $fs_hi / $fs_lo
set ratio_drawn = "$&ratio"

* MESH DOUBLED
* reset restores RANGE high
alterparam rail_scale=2
reset
op
let x = i(vmp) * 1e6
set fs_hi2 = "$&x"
alter vrange dc=0
op
let x = i(vmp) * 1e6
let ratio2 = $fs_hi2 / x
let shift = abs(ratio2 / $ratio_drawn - 1) * 100

echo "fs_hi_ua = $fs_hi"
echo "fs_lo_ua = $fs_lo"
echo "fs_ratio = $ratio_drawn"
echo "mesh_drop_mv = $drop_mv"
echo "viref_hi_v = $viref_hi"
echo "viref_lo_v = $viref_lo"
echo "fs_hi_rail2_ua = $fs_hi2"
echo "fs_ratio_rail2 = $&ratio2"
echo "rail2_shift_pct = $&shift"
.endc
.end
