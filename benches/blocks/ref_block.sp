alodac_ref block testbench
.include circuits/alodac_ref.sp

* SUPPLY
vavdd AVDD 0 {vdd}
vvss VSS 0 0

* REFERENCE CURRENT
iref VSS IREF 10u
rref IREF VSS 10meg
cref IREF VSS 5p

* OUTPUT COMPLIANCE
* The outputs are held where the replica (VBP) and the cascode-bias generators put them.
vib1 IB1 VSS {vdd-0.9}
vib2 IB2 VSS {vdd-1.4}
vib3 IB3 VSS {vdd-1.4}

xdut AVDD VSS IREF IB1 IB2 IB3 alodac_ref

.control
set num_threads=1
op

let viref_v = v(IREF)
let iin_ua = 10 - 1e6*v(IREF)/10meg
let ib1_ua = -1e6*i(vib1)
let ib2_ua = -1e6*i(vib2)
let ib3_ua = -1e6*i(vib3)
let err_ib1_pct = 100*(ib1_ua/(4*iin_ua) - 1)
let err_ib2_pct = 100*(ib2_ua/iin_ua - 1)
let err_ib3_pct = 100*(ib3_ua/iin_ua - 1)
let iref_loss_pct = 100*(10 - iin_ua)/10
let i_avdd_ua = -1e6*i(vavdd)
let vov_mirror_v = @n.xdut.xmin.nsg13_hv_nmos[vgt]
let margin_mirror_v = v(xdut.sin) - @n.xdut.xmin.nsg13_hv_nmos[vdss]
let margin_cascode_in_v = v(IREF) - v(xdut.sin) - @n.xdut.xmcin.nsg13_hv_nmos[vdss]

echo "viref_v = $&viref_v"
echo "iref_loss_pct = $&iref_loss_pct"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "err_ib1_pct = $&err_ib1_pct"
echo "err_ib2_pct = $&err_ib2_pct"
echo "err_ib3_pct = $&err_ib3_pct"
echo "i_avdd_ua = $&i_avdd_ua"
echo "vov_mirror_v = $&vov_mirror_v"
echo "margin_mirror_v = $&margin_mirror_v"
echo "margin_cascode_in_v = $&margin_cascode_in_v"
.endc
.end
