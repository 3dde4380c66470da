.subckt alodac_core AVDD DVDD VSS IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 IOUTP IOUTN rail=1

* BIAS
xref AVDD VSS IREF VBP VCASC VCASR0 VONG VGO alodac_ref
xbias AVDD VSS VCASC VCASR0 VONG VGO alodac_bias
xrange AVDD DVDD VSS RANGE VCASR0 VCASR alodac_range

* ARRAY
xmesh AVDD WELL AVDD0 AVDD1 AVDD2 AVDD3 AVDD4 AVDD5 AVDD6 AVDD7 AVDD8 AVDD9 AVDD10 AVDD11 AVDD12 AVDD13 AVDD14 AVDD15 alodac_array_mesh rail={rail}
xarray AVDD0 AVDD1 AVDD2 AVDD3 AVDD4 AVDD5 AVDD6 AVDD7 AVDD8 AVDD9 AVDD10 AVDD11 AVDD12 AVDD13 AVDD14 AVDD15 WELL VBP VCASC VCASR CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 alodac_array

* SWITCHES
* unary cells first, then the binary LSBs, each driver scaled to its cell's weight
xdrv0 AVDD DVDD VSS T0 CELL0 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv1 AVDD DVDD VSS T1 CELL1 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv2 AVDD DVDD VSS T2 CELL2 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv3 AVDD DVDD VSS T3 CELL3 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv4 AVDD DVDD VSS T4 CELL4 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv5 AVDD DVDD VSS T5 CELL5 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv6 AVDD DVDD VSS T6 CELL6 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv7 AVDD DVDD VSS T7 CELL7 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv8 AVDD DVDD VSS T8 CELL8 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv9 AVDD DVDD VSS T9 CELL9 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv10 AVDD DVDD VSS T10 CELL10 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv11 AVDD DVDD VSS T11 CELL11 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv12 AVDD DVDD VSS T12 CELL12 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv13 AVDD DVDD VSS T13 CELL13 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv14 AVDD DVDD VSS T14 CELL14 BUSP BUSN VBP VONG alodac_driver weight=16
xdrv15 AVDD DVDD VSS B0 CELL15 BUSP BUSN VBP VONG alodac_driver weight=1
xdrv16 AVDD DVDD VSS B1 CELL16 BUSP BUSN VBP VONG alodac_driver weight=2
xdrv17 AVDD DVDD VSS B2 CELL17 BUSP BUSN VBP VONG alodac_driver weight=4
xdrv18 AVDD DVDD VSS B3 CELL18 BUSP BUSN VBP VONG alodac_driver weight=8

* OUTPUT BUS
* about 300 um of Metal3 past 19 switch pairs to each pin
xwbp BUSP IOUTP Rparasitic R=6
xwbn BUSN IOUTN Rparasitic R=6
xcbp BUSP VSS cparasitic c=60f
xcbn BUSN VSS cparasitic c=60f
.ends alodac_core
