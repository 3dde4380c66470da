Alodac level-shifter crossing: driver and range switch toggled both ways with AVDD at the far end of its range
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp

* The process corner's own supply is swapped to the other end of 3.0 to 3.6 V, so slow
* and cold meets 3.6 V against the 1.08 V logic, and fast and hot runs at 3.0 V.
.param avdd_crossed = {6.6 - vdd}

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 1u {avdd_crossed})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10meg
cref iref 0 5p

* INPUTS
vin ins 0 pwl(0 0 2u 0 2.001u {dvdd} 3u {dvdd} 3.001u 0 4u 0 4.001u {dvdd} 5u {dvdd} 5.001u 0)
rin ins in 1k
vrange ranges 0 pwl(0 0 1u {dvdd} 2.5u {dvdd} 2.501u 0 6.5u 0 6.501u {dvdd})
rrange ranges range 1k

* BLOCKS
xref avdd 0 iref vbp vcasc vcasr0 alodac_ref
xbias avdd vcasc vcasr0 alodac_bias
xrange avdd dvdd 0 range vcasr0 vcasr alodac_range
xdrv avdd dvdd 0 in cell outp outn alodac_driver

* NEXT STAGES
* The array's VCASR gates and VBP replica stand in as a capacitance and a 40 uA sink,
* and the unary cell as 62.7 uA from AVDD.
cvcasr vcasr 0 6p
vvbp vbp 0 {avdd_crossed - 0.9}
icell avdd cell pwl(0 0 1u 62.7u)
ccell cell 0 0.3p
rlp outp 0 1.8k
clp outp 0 10p
rln outn 0 1.8k
cln outn 0 10p

.control
set num_threads=1
save v(avdd) v(vcasr) v(vcasr0) v(xdrv.gp) v(xdrv.gn)
tran 1n 9.5u

* DRIVER
* each check is one switch gate, low when its switch should be on
meas tran gp_in_low find v(xdrv.gp) at=1.9u
meas tran gn_in_low find v(xdrv.gn) at=1.9u
meas tran gp_in_high find v(xdrv.gp) at=2.2u
meas tran gn_in_high find v(xdrv.gn) at=2.2u
meas tran gp_in_low2 find v(xdrv.gp) at=3.2u
meas tran gn_in_low2 find v(xdrv.gn) at=3.2u
meas tran gp_in_high2 find v(xdrv.gp) at=4.2u
meas tran gn_in_high2 find v(xdrv.gn) at=4.2u
meas tran gp_in_low3 find v(xdrv.gp) at=5.2u
meas tran gn_in_low3 find v(xdrv.gn) at=5.2u
meas tran supply find v(avdd) at=9u

* RANGE SWITCH
* 2 us after each RANGE edge VCASR must sit on VCASR0 (high) or on AVDD (low)
meas tran vcasr_high find v(vcasr) at=2.4u
meas tran vcasr0_high find v(vcasr0) at=2.4u
meas tran vcasr_low find v(vcasr) at=4.5u
meas tran vcasr_high2 find v(vcasr) at=8.5u
meas tran vcasr0_high2 find v(vcasr0) at=8.5u

let low = 0.2 * supply
let high = 0.8 * supply
let misses = (gp_in_low lt high) + (gn_in_low gt low) + (gp_in_high gt low) + (gn_in_high lt high)
let misses = misses + (gp_in_low2 lt high) + (gn_in_low2 gt low) + (gp_in_high2 gt low) + (gn_in_high2 lt high)
let misses = misses + (gp_in_low3 lt high) + (gn_in_low3 gt low)
let misses = misses + (abs(vcasr_high - vcasr0_high) gt 0.05) + (vcasr_low lt supply - 0.05)
let misses = misses + (abs(vcasr_high2 - vcasr0_high2) gt 0.05)
echo "flip_misses = $&misses"
echo "avdd_v = $&supply"
.endc
.end
