Alodac drift: full scale at code 255 over 3.0 to 3.6 V and -40 to 125 C against 3.3 V and 27 C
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
save i(vmp) v(iref)

* 1.0 mA RANGE
* 27 C alone, then -40 and 125 C in one nested sweep, whose rows run through the supplies at
* its first temperature before its second. A sweep that goes on from its last point needs
* fewer gmin steps than a new operating point at each temperature. Each nested sweep starts
* at the temperature that the option names, so the log names what the deck runs at.
option temp=27
dc vavdd 3.0 3.6 0.3
let ip = i(vmp)
wrdata drift_hi_27.txt ip v(iref)
option temp=-40
dc vavdd 3.0 3.6 0.3 temp -40 125 165
let ip = i(vmp)
wrdata drift_hi_ends.txt ip v(iref)

* 200 uA RANGE
* the nested sweep runs from hot to cold here
alter vrange dc=0
option temp=27
dc vavdd 3.0 3.6 0.3
let ip = i(vmp)
wrdata drift_lo_27.txt ip v(iref)
option temp=125
dc vavdd 3.0 3.6 0.3 temp 125 -40 -165
let ip = i(vmp)
wrdata drift_lo_ends.txt ip v(iref)

.endc
.end
