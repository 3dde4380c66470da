* Alodac model blocks: the array with its bias chain, shared by the switch and cell decks
* BLOCKS
* The same instance names in the same order as in alodac_core, so that the kit
* draws the same mismatch here as in the whole core. vreplica reads the replica
* current as it does in the whole core's deck. VBP and VONG are ports, so that the
* switch deck can feed its driver from the same bias.
.subckt alodac_cells AVDD DVDD VSS IREF RANGE VBP VONG CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18
xref AVDD VSS IREF VBP_xref VCASC VCASR0 VONG VGO alodac_ref
vreplica VBP VBP_xref 0
xbias AVDD VSS VCASC VCASR0 VONG VGO alodac_bias
xrange AVDD DVDD VSS RANGE VCASR0 VCASR alodac_range
xmesh AVDD WELL AVDD0 AVDD1 AVDD2 AVDD3 AVDD4 AVDD5 AVDD6 AVDD7 AVDD8 AVDD9 AVDD10 AVDD11 AVDD12 AVDD13 AVDD14 AVDD15 alodac_array_mesh rail=1
xarray AVDD0 AVDD1 AVDD2 AVDD3 AVDD4 AVDD5 AVDD6 AVDD7 AVDD8 AVDD9 AVDD10 AVDD11 AVDD12 AVDD13 AVDD14 AVDD15 WELL VBP VCASC VCASR CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 alodac_array
.ends alodac_cells
