alodac_bias block testbench
.include circuits/alodac_ref.sp
.include circuits/alodac_bias.sp

* SUPPLY
* Op and ac take the dc value, and the start-up transient takes the ramp.
vavdd AVDD 0 dc {vdd} pwl(0 0 1u {vdd})
vvss VSS 0 0

* REFERENCE CURRENT
* Ramped with AVDD, because an ideal 10 uA into an unpowered block drives IREF to about 17 V at t=0.
iref VSS IREF dc 10u pwl(0 0 1u 10u)
rref IREF VSS 10meg
cref IREF VSS 5p

* IB2 and IB3 sink straight from the generated nodes.
xref AVDD VSS IREF VBP VCASC VCASR0 alodac_ref
xbias AVDD VCASC VCASR0 alodac_bias

* ARRAY STAND-IN
* Replica of 51 fingers on the IB1 sink, as placed in the array
xrs00 rep00 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc00 VBP VCASC rep00 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs01 rep01 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc01 VBP VCASC rep01 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs02 rep02 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc02 VBP VCASC rep02 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs03 rep03 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc03 VBP VCASC rep03 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs04 rep04 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc04 VBP VCASC rep04 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs05 rep05 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc05 VBP VCASC rep05 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs06 rep06 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc06 VBP VCASC rep06 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs07 rep07 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc07 VBP VCASC rep07 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs08 rep08 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc08 VBP VCASC rep08 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs09 rep09 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc09 VBP VCASC rep09 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs10 rep10 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc10 VBP VCASC rep10 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs11 rep11 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc11 VBP VCASC rep11 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs12 rep12 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc12 VBP VCASC rep12 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs13 rep13 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc13 VBP VCASC rep13 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs14 rep14 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc14 VBP VCASC rep14 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs15 rep15 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc15 VBP VCASC rep15 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs16 rep16 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc16 VBP VCASC rep16 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs17 rep17 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc17 VBP VCASC rep17 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs18 rep18 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc18 VBP VCASC rep18 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs19 rep19 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc19 VBP VCASC rep19 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs20 rep20 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc20 VBP VCASC rep20 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs21 rep21 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc21 VBP VCASC rep21 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs22 rep22 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc22 VBP VCASC rep22 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs23 rep23 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc23 VBP VCASC rep23 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs24 rep24 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc24 VBP VCASC rep24 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs25 rep25 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc25 VBP VCASC rep25 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs26 rep26 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc26 VBP VCASC rep26 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs27 rep27 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc27 VBP VCASC rep27 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs28 rep28 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc28 VBP VCASC rep28 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs29 rep29 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc29 VBP VCASC rep29 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs30 rep30 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc30 VBP VCASC rep30 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs31 rep31 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc31 VBP VCASC rep31 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs32 rep32 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc32 VBP VCASC rep32 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs33 rep33 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc33 VBP VCASC rep33 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs34 rep34 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc34 VBP VCASC rep34 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs35 rep35 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc35 VBP VCASC rep35 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs36 rep36 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc36 VBP VCASC rep36 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs37 rep37 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc37 VBP VCASC rep37 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs38 rep38 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc38 VBP VCASC rep38 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs39 rep39 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc39 VBP VCASC rep39 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs40 rep40 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc40 VBP VCASC rep40 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs41 rep41 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc41 VBP VCASC rep41 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs42 rep42 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc42 VBP VCASC rep42 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs43 rep43 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc43 VBP VCASC rep43 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs44 rep44 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc44 VBP VCASC rep44 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs45 rep45 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc45 VBP VCASC rep45 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs46 rep46 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc46 VBP VCASC rep46 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs47 rep47 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc47 VBP VCASC rep47 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs48 rep48 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc48 VBP VCASC rep48 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs49 rep49 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc49 VBP VCASC rep49 AVDD sg13_hv_pmos w=1u l=1u ng=1
xrs50 rep50 VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrc50 VBP VCASC rep50 AVDD sg13_hv_pmos w=1u l=1u ng=1

* VBP decoupling of the array
cvbp VBP AVDD 2p

* Main finger on VCASC and range finger on VCASR0
* The bench source holds their drains at 1.85 V, the highest output, to show the cascode headroom.
xmain_src main VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xmain_cas CELL VCASC main AVDD sg13_hv_pmos w=1u l=1u ng=1
xrange_src range VBP AVDD AVDD sg13_hv_pmos w=3.2u l=3.2u ng=1
xrange_cas CELL VCASR0 range AVDD sg13_hv_pmos w=1u l=1u ng=1
vcell CELL VSS dc 1.85 pwl(0 0 1u 1.85)

* Gate load of the 1020 range cascodes
cvcasr0 VCASR0 AVDD 5p

* Test current for the output resistance of VCASR0
itest VSS VCASR0 dc 0 ac 1

.control
set num_threads=1
op

let vbp_v = v(VBP)
let vcasc_v = v(VCASC)
let vcasr0_v = v(VCASR0)
let vsg_src_v = v(AVDD) - v(VBP)
let vov_src_v = @n.xmain_src.nsg13_hv_pmos[vgt]
let vdsat_src_v = @n.xmain_src.nsg13_hv_pmos[vdss]
let vsd_main_v = v(AVDD) - v(main)
let vsd_margin_main_v = vsd_main_v - @n.xmain_src.nsg13_hv_pmos[vdss]
let vsd_margin_main_cas_v = v(main) - v(CELL) - @n.xmain_cas.nsg13_hv_pmos[vdss]
let vsd_margin_range_v = v(AVDD) - v(range) - @n.xrange_src.nsg13_hv_pmos[vdss]
let vsd_margin_range_cas_v = v(range) - v(CELL) - @n.xrange_cas.nsg13_hv_pmos[vdss]
let vsd_replica_v = v(AVDD) - v(rep00)
let vsd_margin_replica_v = vsd_replica_v - @n.xrs00.nsg13_hv_pmos[vdss]
let vsd_margin_replica_cas_v = v(rep00) - v(VBP) - @n.xrc00.nsg13_hv_pmos[vdss]
let i_main_ua = 1e6*@n.xmain_src.nsg13_hv_pmos[ids]
let i_range_ua = 1e6*@n.xrange_src.nsg13_hv_pmos[ids]
let i_replica_ua = 1e6*@n.xrs00.nsg13_hv_pmos[ids]
let i_avdd_ua = -1e6*i(vavdd) - i_main_ua - i_range_ua

echo "vbp_v = $&vbp_v"
echo "vcasc_v = $&vcasc_v"
echo "vcasr0_v = $&vcasr0_v"
echo "vsg_src_v = $&vsg_src_v"
echo "vov_src_v = $&vov_src_v"
echo "vdsat_src_v = $&vdsat_src_v"
echo "vsd_main_v = $&vsd_main_v"
echo "vsd_margin_main_v = $&vsd_margin_main_v"
echo "vsd_margin_main_cas_v = $&vsd_margin_main_cas_v"
echo "vsd_margin_range_v = $&vsd_margin_range_v"
echo "vsd_margin_range_cas_v = $&vsd_margin_range_cas_v"
echo "vsd_replica_v = $&vsd_replica_v"
echo "vsd_margin_replica_v = $&vsd_margin_replica_v"
echo "vsd_margin_replica_cas_v = $&vsd_margin_replica_cas_v"
echo "i_main_ua = $&i_main_ua"
echo "i_range_ua = $&i_range_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "i_avdd_ua = $&i_avdd_ua"

ac lin 1 1k 1k
let r_vcasr0_kohm = mag(v(VCASR0))/1e3
echo "r_vcasr0_kohm = $&r_vcasr0_kohm"

* START-UP FROM THE SUPPLY RAMP
tran 10n 20u
let last = length(time) - 1
let i_cells_end = i(vcell)[last]
let vcasc_end_v = v(VCASC)[last]
let startup_err_pct = 100*(1e6*i_cells_end/(op1.i_main_ua + op1.i_range_ua) - 1)
let outside = abs(i(vcell)/i_cells_end - 1) gt 0.005
let t_startup_us = 1e6*vecmax(time*outside)
echo "t_startup_us = $&t_startup_us"
echo "vcasc_end_v = $&vcasc_end_v"
echo "startup_err_pct = $&startup_err_pct"
.endc
.end
