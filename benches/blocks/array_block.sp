alodac_array block testbench
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp

* SOLVER
* KLU, because Sparse 1.3 stalls in the operating point of the full array at slow_cold
.option klu

* SUPPLY
vavdd AVDD 0 {vdd}

* BIAS STAND-INS
* IB1 of alodac_ref
ib1 VBP 0 40u
* Each cascode generator is a diode of 13 array cascodes, 0.38 V below AVDD,
* on the same 10 uA sink as the real alodac_bias.
vcascs AVDD casc_src 0.38
xcascd VCASC VCASC casc_src AVDD sg13_hv_pmos w=13u l=1u ng=13
ib2 VCASC 0 10u
vcasrs AVDD casr_src 0.38
xcasrd VCASR0 VCASR0 casr_src AVDD sg13_hv_pmos w=13u l=1u ng=13
ib3 VCASR0 0 10u

* RANGE STAND-IN
* an ideal switch pair in place of alodac_range, changed with alter
rpass VCASR0 VCASR 1
rpull AVDD VCASR 1g

* ARRAY
xdut AVDD VBP VCASC VCASR CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 alodac_array

* OUTPUT HOLD
* every cell held at 1.8 V so each current is read alone
vc0 CELL0 0 1.8
vc1 CELL1 0 1.8
vc2 CELL2 0 1.8
vc3 CELL3 0 1.8
vc4 CELL4 0 1.8
vc5 CELL5 0 1.8
vc6 CELL6 0 1.8
vc7 CELL7 0 1.8
vc8 CELL8 0 1.8
vc9 CELL9 0 1.8
vc10 CELL10 0 1.8
vc11 CELL11 0 1.8
vc12 CELL12 0 1.8
vc13 CELL13 0 1.8
vc14 CELL14 0 1.8
vc15 CELL15 0 1.8
vc16 CELL16 0 1.8
vc17 CELL17 0 1.8
vc18 CELL18 0 1.8

.control
set num_threads=1
save all

* HIGH RANGE
op
let total = i(vc0)+i(vc1)+i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9)+i(vc10)+i(vc11)+i(vc12)+i(vc13)+i(vc14)+i(vc15)+i(vc16)+i(vc17)+i(vc18)
let fs_hi = total*1e6
let unary_hi = i(vc7)*1e6
let lsb_hi = i(vc15)*1e6
let msb_hi = i(vc18)*1e6
let vbp_hi = v(AVDD)-v(VBP)
let vcasc_hi = v(VCASC)
let vcasr_hi = v(VCASR)
echo "fs_hi_ua = $&fs_hi"
set fs_hi_value = $&fs_hi
echo "cell7_hi_ua = $&unary_hi"
echo "cell15_hi_ua = $&lsb_hi"
echo "cell18_hi_ua = $&msb_hi"
echo "vsg_vbp_hi_v = $&vbp_hi"
echo "vcasc_v = $&vcasc_hi"
let drop_centre = (v(AVDD)-v(xdut.a7))*1e3
echo "avdd_drop_centre_mv = $&drop_centre"
show n.xdut.xu0_0.xs0.nsg13_hv_pmos n.xdut.xu0_0.xs1.nsg13_hv_pmos n.xdut.xr25.xs.nsg13_hv_pmos n.xdut.xu0_0.xc1.nsg13_hv_pmos : vds vdss vgt vth ids gm
let margin_main = abs(@n.xdut.xu0_0.xs0.nsg13_hv_pmos[vds]) - abs(@n.xdut.xu0_0.xs0.nsg13_hv_pmos[vdss])
let margin_range = abs(@n.xdut.xu0_0.xs1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xu0_0.xs1.nsg13_hv_pmos[vdss])
let margin_replica = abs(@n.xdut.xr25.xs.nsg13_hv_pmos[vds]) - abs(@n.xdut.xr25.xs.nsg13_hv_pmos[vdss])
echo "vsd_margin_main_v = $&margin_main"
echo "vsd_margin_range_v = $&margin_range"
echo "vsd_margin_replica_v = $&margin_replica"

* LOW RANGE
alter rpass 1g
alter rpull 1
op
let total = i(vc0)+i(vc1)+i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9)+i(vc10)+i(vc11)+i(vc12)+i(vc13)+i(vc14)+i(vc15)+i(vc16)+i(vc17)+i(vc18)
let fs_lo = total*1e6
let unary_lo = i(vc7)*1e6
let lsb_lo = i(vc15)*1e6
echo "fs_lo_ua = $&fs_lo"
echo "cell7_lo_ua = $&unary_lo"
echo "cell15_lo_ua = $&lsb_lo"
let ratio = $fs_hi_value/fs_lo
echo "ratio = $&ratio"
let ratio_error = (ratio/5 - 1)*100
echo "ratio_error_pct = $&ratio_error"
.endc
.end
