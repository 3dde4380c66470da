.subckt alodac AVDD DVDD VSS IREF RANGE D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N IOUTP IOUTN
xdecoder CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 DVDD VSS alodac_decoder
xcore AVDD DVDD VSS IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 IOUTP IOUTN alodac_core
.ends alodac
