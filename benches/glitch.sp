Alodac glitch: code changes at both ends, at the major carries and at mid-scale, at 2 MS/s through the decoder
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

* CODES
* One code a clock edge from 2.5 us: 1, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239,
* 254, 255, 254, after reset to 0. Data change half a period before each edge.
vd0 d0s 0 pwl(0 0 2250n 0 2251n {dvdd} 2750n {dvdd} 2751n 0 3250n 0 3251n {dvdd} 3750n {dvdd} 3751n 0 4250n 0 4251n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd} 6750n {dvdd} 6751n 0 7250n 0 7251n {dvdd} 7750n {dvdd} 7751n 0 8250n 0 8251n {dvdd} 8750n {dvdd} 8751n 0)
rd0 d0s d0 1k
vd1 d1s 0 pwl(0 0 3250n 0 3251n {dvdd} 3750n {dvdd} 3751n 0 4250n 0 4251n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd} 6750n {dvdd} 6751n 0 7250n 0 7251n {dvdd})
rd1 d1s d1 1k
vd2 d2s 0 pwl(0 0 3250n 0 3251n {dvdd} 3750n {dvdd} 3751n 0 4250n 0 4251n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd} 6750n {dvdd} 6751n 0 7250n 0 7251n {dvdd})
rd2 d2s d2 1k
vd3 d3s 0 pwl(0 0 3250n 0 3251n {dvdd} 3750n {dvdd} 3751n 0 4250n 0 4251n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd} 6750n {dvdd} 6751n 0 7250n 0 7251n {dvdd})
rd3 d3s d3 1k
vd4 d4s 0 pwl(0 0 3750n 0 3751n {dvdd} 4250n {dvdd} 4251n 0 4750n 0 4751n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd} 6250n {dvdd} 6251n 0 6750n 0 6751n {dvdd} 7250n {dvdd} 7251n 0 7750n 0 7751n {dvdd})
rd4 d4s d4 1k
vd5 d5s 0 pwl(0 0 4750n 0 4751n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd})
rd5 d5s d5 1k
vd6 d6s 0 pwl(0 0 4750n 0 4751n {dvdd} 5250n {dvdd} 5251n 0 5750n 0 5751n {dvdd})
rd6 d6s d6 1k
vd7 d7s 0 pwl(0 0 5250n 0 5251n {dvdd} 5750n {dvdd} 5751n 0 6250n 0 6251n {dvdd})
rd7 d7s d7 1k

* STEP GUIDE
* The glitch area follows the output between time points, so with a 50 ns step ceiling alone
* the areas came out up to 5.5 pVs above those of a 5 ns ceiling. Each PWL corner is a
* breakpoint, after which ngspice cuts its step, and these corners repeat in every clock
* period from 5 to 210 ns after the rising edge, closer together while the output moves.
* With them the first six code changes read within 0.25 pVs of a 1 ns ceiling, where the
* 5 ns ceiling was up to 1.2 pVs off (scratch decks at tt). Corners 0.1 ns apart through both
* clock edges, the falling one with the data, keep the steps short while the register switches,
* since longer ones there stopped the run with a timestep too small at some crossings. The
* period of the guide starts 100 ns before the rising edge, because a repeat that wrapped at
* the clock edge stopped the run the same way. The node drives nothing.
vguide guide 0 pwl(0 0 95n 1 100n 0 100.1n 1 100.2n 0 100.3n 1 100.4n 0 100.5n 1 100.6n 0 100.7n 1 100.8n 0 100.9n 1 101n 0 101.2n 1 101.5n 0
+ 102n 1 103n 0 105n 1 107n 0 109n 1 112n 0 115n 1 118n 0 122n 1 127n 0 132n 1 138n 0 145n 1 153n 0
+ 163n 1 174n 0 186n 1 200n 0 216n 1 235n 0 255n 1 280n 0 310n 1 345n 0 350n 1 350.1n 0 350.2n 1 350.3n 0
+ 350.4n 1 350.5n 0 350.6n 1 350.7n 0 350.8n 1 350.9n 0 351n 1 351.2n 0 351.5n 1 352n 0 353n 1 500n 0 r=0 td=1900n)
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
set wr_singlescale
set wr_vecnames
save v(clk) v(loadp) v(xdut.xcore.cell15) v(xdut.xcore.xdrv0.gp) v(xdut.xcore.xdrv0.gn) v(xdut.xcore.xdrv7.gp) v(xdut.xcore.xdrv7.gn) v(xdut.xcore.xdrv14.gp) v(xdut.xcore.xdrv14.gn) v(xdut.xcore.xdrv15.gp) v(xdut.xcore.xdrv15.gn) v(xdut.xcore.xdrv16.gp) v(xdut.xcore.xdrv16.gn) v(xdut.xcore.xdrv17.gp) v(xdut.xcore.xdrv17.gn) v(xdut.xcore.xdrv18.gp) v(xdut.xcore.xdrv18.gn)
* The 5 ns print step sets the first time step as in the function deck, whose supply ramp
* runs to its end at every crossing. With a 0.5 or 2 ns print step the ramp stopped with a
* timestep too small at slow_cold with AVDD at 3.6 V.
tran 5n 9.3u 0 20n
let cell15 = v(xdut.xcore.cell15)
let gp0 = v(xdut.xcore.xdrv0.gp)
let gn0 = v(xdut.xcore.xdrv0.gn)
let gp7 = v(xdut.xcore.xdrv7.gp)
let gn7 = v(xdut.xcore.xdrv7.gn)
let gp14 = v(xdut.xcore.xdrv14.gp)
let gn14 = v(xdut.xcore.xdrv14.gn)
let gp15 = v(xdut.xcore.xdrv15.gp)
let gn15 = v(xdut.xcore.xdrv15.gn)
let gp16 = v(xdut.xcore.xdrv16.gp)
let gn16 = v(xdut.xcore.xdrv16.gn)
let gp17 = v(xdut.xcore.xdrv17.gp)
let gn17 = v(xdut.xcore.xdrv17.gn)
let gp18 = v(xdut.xcore.xdrv18.gp)
let gn18 = v(xdut.xcore.xdrv18.gn)
wrdata glitch.txt v(clk) v(loadp) cell15 gp0 gp7 gp14 gp15 gp16 gp17 gp18 gn0 gn7 gn14 gn15 gn16 gn17 gn18
.endc
.end
