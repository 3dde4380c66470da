Alodac supply current: AVDD and DVDD less the steered array current at code 128
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp
.include circuits/alodac_range.sp
.include circuits/alodac_driver.sp
.include circuits/alodac_core.sp
.include build/decoder/alodac_decoder.sp
.include circuits/alodac.sp

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10meg
cref iref 0 5p

* LOGIC INPUTS
vrst rsts 0 pwl(0 0 1.6u 0 1.601u {dvdd})
rrst rsts rst_n 1k
vclk clks 0 pulse(0 {dvdd} 2500n 1n 1n 249n 500n)
rclk clks clk 1k
vrange ranges 0 pwl(0 0 1u {dvdd})
rrange ranges range 1k
* code 128 from 2.25 us
vd0 d0s 0 0
rd0 d0s d0 1k
vd1 d1s 0 0
rd1 d1s d1 1k
vd2 d2s 0 0
rd2 d2s d2 1k
vd3 d3s 0 0
rd3 d3s d3 1k
vd4 d4s 0 0
rd4 d4s d4 1k
vd5 d5s 0 0
rd5 d5s d5 1k
vd6 d6s 0 0
rd6 d6s d6 1k
vd7 d7s 0 pwl(0 0 2.25u 0 2.251u {dvdd})
rd7 d7s d7 1k

* STEP GUIDE
* Each PWL corner is a breakpoint, after which ngspice cuts its step. Corners 0.1 ns apart
* through both clock edges of every period, the falling one with the data, keep the steps
* short while the register switches, since longer ones there stopped the whole-circuit decks
* with a timestep too small at some crossings. The node drives nothing.
vguide guide 0 pwl(0 0 95n 1 100n 0 100.1n 1 100.2n 0 100.3n 1 100.4n 0 100.5n 1 100.6n 0 100.7n 1 100.8n 0 100.9n 1 101n 0 101.2n 1 101.5n 0
+ 102n 1 103n 0 345n 1 350n 0 350.1n 1 350.2n 0 350.3n 1 350.4n 0 350.5n 1 350.6n 0 350.7n 1 350.8n 0 350.9n 1 351n 0
+ 351.2n 1 351.5n 0 352n 1 353n 0 500n 0 r=0 td=1900n)
rguide guide 0 1meg

* DUT AND LOADS
xdut avdd dvdd 0 iref range d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n ioutp ioutn alodac
vmp ioutp loadp 0
rlp loadp 0 1.8k
clp loadp 0 10p
vmn ioutn loadn 0
rln loadn 0 1.8k
cln loadn 0 10p

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vmp) i(vmn)
* The 5 ns print step sets the first time step as in the function deck, whose supply ramp
* runs to its end at every crossing. With a 0.5 or 2 ns print step the ramp stopped with a
* timestep too small at slow_cold with AVDD at 3.6 V.
tran 5n 4u 0 20n
* two clock periods, from 0.5 us after the code was taken
meas tran iavdd avg i(vavdd) from=3u to=4u
meas tran idvdd avg i(vdvdd) from=3u to=4u
meas tran ioutp avg i(vmp) from=3u to=4u
meas tran ioutn avg i(vmn) from=3u to=4u
let isupply = (-iavdd - idvdd - ioutp - ioutn) * 1e6
let isteered = (ioutp + ioutn) * 1e6
echo "i_supply_ua = $&isupply"
echo "i_steered_ua = $&isteered"
.endc
.end
