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

* TWIN FINGERS
* The drawn array's devices are renumbered by extraction, so V_DSsat is read from these copies and
* never from a device inside it. Their sources are set from the array's nets in the control
* section, because a controlled source on a net name that fails to resolve would silently read 0 V.
* The four range fingers of a unit are interchangeable, so extraction leaves their drain nets
* unnamed; the range finger's V_SD comes from its twin stack, biased like the array's.
xtwinmain tdmain tgate tsunit twell sg13_hv_pmos w=3.2u l=3.2u ng=1
xtwinrange trange tgate tsunit twell sg13_hv_pmos w=3.2u l=3.2u ng=1
xtwinreplica tdreplica tgate tsreplica twell sg13_hv_pmos w=3.2u l=3.2u ng=1
xtwincascode tdcascode tgcascode trange twell sg13_hv_pmos w=1u l=1u ng=1
vtgate tgate 0 0
vtwell twell 0 0
vtsunit tsunit 0 0
vtsreplica tsreplica 0 0
vtdmain tdmain 0 0
vtdreplica tdreplica 0 0
vtgcascode tgcascode 0 0
vtdcascode tdcascode 0 0

.control
set num_threads=1

* HIGH RANGE
dc vout 0 1.8 0.05
let iout = i(vout)
let change = (vecmax(iout) - vecmin(iout)) / abs(iout[0]) * 100
set change_hi = "$&change"

* LOW RANGE
alter vrange dc=0
dc vout 0 1.8 0.05
let iout = i(vout)
let change = (vecmax(iout) - vecmin(iout)) / abs(iout[0]) * 100

echo "fs_change_hi_pct = $change_hi"
echo "fs_change_lo_pct = $&change"

* INNER NETS, HIGH RANGE, 1.8 V OUT
* Unit xu1_8 sits in the middle of the mesh on column piece AVDD8 and drives CELL9, and its finger 2
* is the main finger. Replica finger xr0 is on piece AVDD2. The extracted array is flat, so the
* unit's inner net m2 is xu1_8_m2. The nets are read at the last point of the high-range sweep.
setplot dc1
let last = length(v(xdut.vbp)) - 1
let gate = v(xdut.vbp)[last]
let well = v(xdut.well)[last]
let unit = v(xdut.avdd8)[last]
let replica = v(xdut.avdd2)[last]
let drain_main = v(xdut.xarray.xu1_8_m2)[last]
let drain_replica = v(xdut.xarray.xr0_m)[last]
let cascode_gate = v(xdut.vcasr)[last]
let cell = v(xdut.cell9)[last]
let sd_main = unit - drain_main
let sd_replica = replica - drain_replica
set gate = "$&gate"
set well = "$&well"
set unit = "$&unit"
set replica = "$&replica"
set drain_main = "$&drain_main"
set drain_replica = "$&drain_replica"
set cascode_gate = "$&cascode_gate"
set cell = "$&cell"
set sd_main = "$&sd_main"
set sd_replica = "$&sd_replica"

* TWINS AT THE SAME VOLTAGES
alter vtgate dc=$gate
alter vtwell dc=$well
alter vtsunit dc=$unit
alter vtsreplica dc=$replica
alter vtdmain dc=$drain_main
alter vtdreplica dc=$drain_replica
alter vtgcascode dc=$cascode_gate
alter vtdcascode dc=$cell
op
let main = $sd_main - @n.xtwinmain.nsg13_hv_pmos[vdss]
let sd_range = v(tsunit) - v(trange)
let sd_cascode = v(trange) - v(tdcascode)
let range = sd_range - @n.xtwinrange.nsg13_hv_pmos[vdss]
let replica = $sd_replica - @n.xtwinreplica.nsg13_hv_pmos[vdss]
let cascode = sd_cascode - @n.xtwincascode.nsg13_hv_pmos[vdss]
let least = min(main, min(range, replica))
echo "margin_main_v = $&main"
echo "margin_range_v = $&range"
echo "margin_replica_v = $&replica"
echo "margin_cascode_v = $&cascode"
echo "sat_margin_min_v = $&least"
.endc
.end
