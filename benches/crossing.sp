Alodac crossing: whole analog core with AVDD at the far end of its range, T7, B0 and RANGE toggled both ways
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp
.include circuits/alodac_core.sp

* The corner's own supply is swapped to the other end of 3.0 to 3.6 V, so slow and
* cold meets 3.6 V against the 1.08 V logic, and fast and hot runs at 3.0 V.
.param avdd_crossed = {6.6 - vdd}

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 1u {avdd_crossed})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10meg
cref iref 0 5p

* HELD CODE 112
vheld helds 0 pwl(0 0 1u {dvdd})
rt0 helds t0 1k
rt1 helds t1 1k
rt2 helds t2 1k
rt3 helds t3 1k
rt4 helds t4 1k
rt5 helds t5 1k
rt6 helds t6 1k
vlow lows 0 0
rt8 lows t8 1k
rt9 lows t9 1k
rt10 lows t10 1k
rt11 lows t11 1k
rt12 lows t12 1k
rt13 lows t13 1k
rt14 lows t14 1k
rb1 lows b1 1k
rb2 lows b2 1k
rb3 lows b3 1k

* TOGGLED INPUTS
* T7 and B0 move together, so codes 112, 129 and 112 in each range, 270 ns apart, with RANGE
* falling at 3.34 us and rising at 5.90 us. Each edge of a level shifter costs about as much as
* an edge of all 19, so the two inputs share their edges. A data state is judged 250 ns after
* its edge and a range state 2 us after, each at least 10 ns before the next edge. The first
* edge waits until 2.8 us, since the state before it sets the held-code line and the output is
* still settling from the supply ramp until 2.7 to 2.8 us.
vt7 t7s 0 pwl(0 0 2800n 0 2801n {dvdd} 3070n {dvdd} 3071n 0 5360n 0 5361n {dvdd} 5630n {dvdd} 5631n 0)
rt7 t7s t7 1k
vb0 b0s 0 pwl(0 0 2800n 0 2801n {dvdd} 3070n {dvdd} 3071n 0 5360n 0 5361n {dvdd} 5630n {dvdd} 5631n 0)
rb0 b0s b0 1k
vrange ranges 0 pwl(0 0 1u {dvdd} 3340n {dvdd} 3341n 0 5900n 0 5901n {dvdd})
rrange ranges range 1k

* DUT AND OUTPUTS
* IOUTP is held at 0 V and IOUTN at 1.8 V, the ends of the output range, so a toggled
* cell's node moves between its two outputs as far as it ever can. The current is read
* at IOUTP and settles at once, with no load to charge.
xdut avdd dvdd 0 iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 ioutp ioutn alodac_core
vmp ioutp 0 0
vmn ioutn 0 1.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OUTPUT, BIAS, LEVEL-SHIFTER LATCHES AND THE TOGGLED CELLS' NODES
save v(t7) v(b0) v(range) v(avdd) i(vmp) v(xdut.vcasr) v(xdut.vcasr0) v(xdut.xdrv7.shp) v(xdut.xdrv7.shn) v(xdut.xdrv15.shp) v(xdut.xdrv15.shn) v(xdut.xrange.shift) v(xdut.xrange.shiftb) v(xdut.cell7) v(xdut.cell15)
* Every figure is read from a settled level, so the step ceiling can be 100 ns.
tran 10n 7.92u 0 100n

let iout = i(vmp)
wrdata crossing.txt v(t7) v(b0) v(range) v(avdd) iout v(xdut.vcasr) v(xdut.vcasr0) v(xdut.xdrv7.shp) v(xdut.xdrv7.shn) v(xdut.xdrv15.shp) v(xdut.xdrv15.shn) v(xdut.xrange.shift) v(xdut.xrange.shiftb) v(xdut.cell7) v(xdut.cell15)
meas tran avdd_v find v(avdd) at=7.9u
.endc
.end
