Alodac model switch levels: the cell node that one driver puts out at 0 V and at full-scale out
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/alodac_array_mesh.sp

* BIAS
* The driver's on level comes from VONG and its bleed from VBP, so the array and its
* bias chain run here as in the cell deck, their cell nodes held near a switch's source.
.include $ROOT/benches/model_blocks.sp
.option noopiter

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vin in 0 {dvdd}
iref 0 iref 10u
rref iref 0 10meg
vrange range 0 {dvdd}
vhold hold 0 2.5
xblocks avdd dvdd 0 iref range vbp vong hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold alodac_cells

* ONE DRIVER
* It carries one unary cell's current (16 units) to OUTP, whose voltage is swept.
icell avdd cell 62.75u
xdrv avdd dvdd 0 in cell outp outn vbp vong alodac_driver weight=16
vout outp 0 0
voff outn 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1.0 MA RANGE
* 0 V out and the full scale into 1.8 kOhm
dc vout 0 1.8 1.8
let vcell = v(cell)
wrdata model_switch_hi.txt vcell

* 200 UA RANGE
alter icell dc=12.55u
dc vout 0 0.36 0.36
let vcell = v(cell)
wrdata model_switch_lo.txt vcell

.endc
.end
