Alodac compliance: full-scale change as a source moves IOUTP from 0 to 1.8 V, both ranges
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp
.include circuits/alodac_core.sp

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
xdut avdd dvdd 0 iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ioutp ioutn alodac_core
vout ioutp 0 0
vmn ioutn loadn 0
rln loadn 0 1.8k
cln loadn 0 10p

.control
set num_threads=1

* 1.0 mA RANGE
dc vout 0 1.8 0.05
let iout = i(vout)
let change = (vecmax(iout) - vecmin(iout)) / abs(iout[0]) * 100
set change_hi = "$&change"

* SATURATION MARGINS AT 1.8 V OUT
* a main and a range finger of a unary cell in the middle of the mesh, and a replica finger
alter vout dc=1.8
op
let main = @n.xdut.xarray.xu1_8.xs0.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu1_8.xs0.nsg13_hv_pmos[vdss]
let range = @n.xdut.xarray.xu1_8.xs1.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu1_8.xs1.nsg13_hv_pmos[vdss]
let replica = @n.xdut.xarray.xr0.xs.nsg13_hv_pmos[vds] - @n.xdut.xarray.xr0.xs.nsg13_hv_pmos[vdss]
let cascode = @n.xdut.xarray.xu1_8.xc0.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu1_8.xc0.nsg13_hv_pmos[vdss]
let least = min(main, min(range, replica))
set margin_main = "$&main"
set margin_range = "$&range"
set margin_replica = "$&replica"
set margin_cascode = "$&cascode"
set margin_least = "$&least"

* 200 uA RANGE
alter vrange dc=0
alter vout dc=0
dc vout 0 1.8 0.05
let iout = i(vout)
let change = (vecmax(iout) - vecmin(iout)) / abs(iout[0]) * 100

echo "fs_change_hi_pct = $change_hi"
echo "fs_change_lo_pct = $&change"
echo "margin_main_v = $margin_main"
echo "margin_range_v = $margin_range"
echo "margin_replica_v = $margin_replica"
echo "margin_cascode_v = $margin_cascode"
echo "sat_margin_min_v = $margin_least"
.endc
.end
