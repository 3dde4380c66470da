Alodac model comparison: the 19 cell currents of the whole core in both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/alodac_array_mesh.sp
.include $PROBED_CORE

* SOLVER
* Every operating point here ends in gmin stepping, so the plain Newton attempt
* ahead of it is skipped (about 5 s of each).
.option noopiter

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 5p

* CODE
* vcode carries the code; each driver input follows one bit of it through 1 kOhm.
vcode code 0 0
vrange rangesrc 0 {dvdd}
rrange rangesrc range 1k
bt0 t0s 0 v = {dvdd} * (v(code) > 15.5)
bt1 t1s 0 v = {dvdd} * (v(code) > 31.5)
bt2 t2s 0 v = {dvdd} * (v(code) > 47.5)
bt3 t3s 0 v = {dvdd} * (v(code) > 63.5)
bt4 t4s 0 v = {dvdd} * (v(code) > 79.5)
bt5 t5s 0 v = {dvdd} * (v(code) > 95.5)
bt6 t6s 0 v = {dvdd} * (v(code) > 111.5)
bt7 t7s 0 v = {dvdd} * (v(code) > 127.5)
bt8 t8s 0 v = {dvdd} * (v(code) > 143.5)
bt9 t9s 0 v = {dvdd} * (v(code) > 159.5)
bt10 t10s 0 v = {dvdd} * (v(code) > 175.5)
bt11 t11s 0 v = {dvdd} * (v(code) > 191.5)
bt12 t12s 0 v = {dvdd} * (v(code) > 207.5)
bt13 t13s 0 v = {dvdd} * (v(code) > 223.5)
bt14 t14s 0 v = {dvdd} * (v(code) > 239.5)
bb0 b0s 0 v = {dvdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bb1 b1s 0 v = {dvdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bb2 b2s 0 v = {dvdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bb3 b3s 0 v = {dvdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
rt7 t7s t7 1k
rt8 t8s t8 1k
rt9 t9s t9 1k
rt10 t10s t10 1k
rt11 t11s t11 1k
rt12 t12s t12 1k
rt13 t13s t13 1k
rt14 t14s t14 1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* DUT AND LOADS
* alodac_core with a 0 V source in series with each driver's CELL port and one into the reference's IB1
xdut avdd dvdd 0 iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ioutp ioutn alodac_core_probed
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

* 1.0 MA RANGE
* Cells at code 0 only. The linearity bench solves the same netlist, corners and samples and
* checks the sum of the cells against code 255 solved whole, so this deck takes the fewest
* operating points that give the cells of both ranges.
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cell{$k} = i(v.xdut.vcell{$k})
end
let ip = i(vmp)
let replica = i(v.xdut.vreplica)
let vbp = v(xdut.vbp)
let vcellfirst = v(xdut.cell0)
let vcelllast = v(xdut.cell15)
let voutn = v(ioutn)
wrdata model_core_hi.txt cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 ip
wrdata model_bias_core_hi.txt replica vbp vcellfirst vcelllast voutn

* 200 UA RANGE
alter vrange dc=0
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cell{$k} = i(v.xdut.vcell{$k})
end
let ip = i(vmp)
let replica = i(v.xdut.vreplica)
let vbp = v(xdut.vbp)
let vcellfirst = v(xdut.cell0)
let vcelllast = v(xdut.cell15)
let voutn = v(ioutn)
wrdata model_core_lo.txt cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 ip
wrdata model_bias_core_lo.txt replica vbp vcellfirst vcelllast voutn

.endc
.end
