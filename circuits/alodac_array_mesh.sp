.subckt alodac_array_mesh AVDD WELL AVDD0 AVDD1 AVDD2 AVDD3 AVDD4 AVDD5 AVDD6 AVDD7 AVDD8 AVDD9 AVDD10 AVDD11 AVDD12 AVDD13 AVDD14 AVDD15 rail=1

* FEED
* Estimate until the layout script types this file out from the drawn straps.
* Plain resistors with the metal TC1 of the kit's Rparasitic; rail scales them all.
rfl AVDD f0 {0.02*rail} tc1=0.00353
rfr AVDD f15 {0.02*rail} tc1=0.00353
rf0 f0 f1 {0.005*rail} tc1=0.00353
rf1 f1 f2 {0.005*rail} tc1=0.00353
rf2 f2 f3 {0.005*rail} tc1=0.00353
rf3 f3 f4 {0.005*rail} tc1=0.00353
rf4 f4 f5 {0.005*rail} tc1=0.00353
rf5 f5 f6 {0.005*rail} tc1=0.00353
rf6 f6 f7 {0.005*rail} tc1=0.00353
rf7 f7 f8 {0.005*rail} tc1=0.00353
rf8 f8 f9 {0.005*rail} tc1=0.00353
rf9 f9 f10 {0.005*rail} tc1=0.00353
rf10 f10 f11 {0.005*rail} tc1=0.00353
rf11 f11 f12 {0.005*rail} tc1=0.00353
rf12 f12 f13 {0.005*rail} tc1=0.00353
rf13 f13 f14 {0.005*rail} tc1=0.00353
rf14 f14 f15 {0.005*rail} tc1=0.00353

* COLUMN STRAPS
rs0 f0 AVDD0 {0.1*rail} tc1=0.00353
rs1 f1 AVDD1 {0.1*rail} tc1=0.00353
rs2 f2 AVDD2 {0.1*rail} tc1=0.00353
rs3 f3 AVDD3 {0.1*rail} tc1=0.00353
rs4 f4 AVDD4 {0.1*rail} tc1=0.00353
rs5 f5 AVDD5 {0.1*rail} tc1=0.00353
rs6 f6 AVDD6 {0.1*rail} tc1=0.00353
rs7 f7 AVDD7 {0.1*rail} tc1=0.00353
rs8 f8 AVDD8 {0.1*rail} tc1=0.00353
rs9 f9 AVDD9 {0.1*rail} tc1=0.00353
rs10 f10 AVDD10 {0.1*rail} tc1=0.00353
rs11 f11 AVDD11 {0.1*rail} tc1=0.00353
rs12 f12 AVDD12 {0.1*rail} tc1=0.00353
rs13 f13 AVDD13 {0.1*rail} tc1=0.00353
rs14 f14 AVDD14 {0.1*rail} tc1=0.00353
rs15 f15 AVDD15 {0.1*rail} tc1=0.00353

* WELL
* The well carries no current, so it joins AVDD at the feed.
rwell AVDD WELL {0.02*rail} tc1=0.00353
.ends alodac_array_mesh
