Alodac model characterisation: the array with its bias chain, every cell node held by a source
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/alodac_array_mesh.sp

* BLOCKS
.include $ROOT/benches/model_blocks.sp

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
vrange rangesrc 0 {dvdd}
rrange rangesrc range 1k

* DUT
xdut avdd dvdd 0 iref range vbp vong cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 alodac_cells

* CELL NODES
* One source holds every cell node and each cell has its own ammeter.
vhold hold 0 $VCELL_ZERO_HI
vm0 cell0 hold 0
vm1 cell1 hold 0
vm2 cell2 hold 0
vm3 cell3 hold 0
vm4 cell4 hold 0
vm5 cell5 hold 0
vm6 cell6 hold 0
vm7 cell7 hold 0
vm8 cell8 hold 0
vm9 cell9 hold 0
vm10 cell10 hold 0
vm11 cell11 hold 0
vm12 cell12 hold 0
vm13 cell13 hold 0
vm14 cell14 hold 0
vm15 cell15 hold 0
vm16 cell16 hold 0
vm17 cell17 hold 0
vm18 cell18 hold 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1.0 MA RANGE
* The held voltage goes from the cell node that a driver's switch gives at 0 V
* out to the one it gives at full-scale out, so that the slope of each cell
* current is the slope against the output voltage through the switch.
dc vhold $VCELL_ZERO_HI $VCELL_FULL_HI $VCELL_STEP_HI
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cell{$k} = i(vm{$k})
end
wrdata model_cells_hi.txt cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18

* bias at the last point, to check the sample against the whole core
let replica = i(v.xdut.vreplica)[length(i(v.xdut.vreplica)) - 1]
let vbp = v(xdut.vbp)[length(v(xdut.vbp)) - 1]
wrdata model_bias_cells_hi.txt replica vbp

* 200 UA RANGE
alter vrange dc=0
alter vhold dc=$VCELL_ZERO_LO
dc vhold $VCELL_ZERO_LO $VCELL_FULL_LO $VCELL_STEP_LO
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let cell{$k} = i(vm{$k})
end
wrdata model_cells_lo.txt cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18
let replica = i(v.xdut.vreplica)[length(i(v.xdut.vreplica)) - 1]
let vbp = v(xdut.vbp)[length(v(xdut.vbp)) - 1]
wrdata model_bias_cells_lo.txt replica vbp

.endc
.end
