alodac_driver block bench
.include circuits/alodac_driver.sp

.param avdd_bench={vdd}

* SUPPLIES
vavdd avdd 0 pwl(0 0 1u {avdd_bench})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* CELL CURRENT STAND-IN
* An ideal 62.7 uA source stands in for one unary cell of the array in the
* 1.0 mA range. It has its own supply so that i(vavdd) is the driver alone.
vcellsupply cellsupply 0 pwl(0 0 1u {avdd_bench})
icell cellsupply cell pwl(0 0 1u 62.7u)
xccell cell 0 cparasitic c=0.3p   ; cell wiring and cascode drains

* INPUT
vin insrc 0 pulse(0 {dvdd} 2u 1n 1n 499n 10u)   ; high from 2.0 to 2.5 us
rin insrc in 1k
vhalf half 0 {dvdd/2}   ; logic threshold for the delay measures

* DUT
xdut avdd dvdd 0 in cell outp outn alodac_driver

* LOADS
rloadp outp 0 1.8k
cloadp outp 0 10p
rloadn outn 0 1.8k
cloadn outn 0 10p

.control
set num_threads=1
save v(in) v(half) v(cell) v(outp) v(outn) v(xdut.gp) v(xdut.gn) i(vavdd) i(vdvdd)

* The second pass repeats the run at AVDD 3.6 V, where the latch NMOS have the
* least overdrive against the latch PMOS (this corner's DVDD, 3.6 V AVDD).
set tag = ""
let pass = 0
while pass lt 2
  if pass eq 1
    set tag = "_3v6"
    alterparam avdd_bench=3.6
    reset
  end
  tran 2p 3u 0 0.5n

  * DELAYS TO THE SWITCH CROSSING
  meas tran t_in_rise_s when v(in)=v(half) rise=1 from=1.5u
  meas tran t_in_fall_s when v(in)=v(half) fall=1 from=1.5u
  meas tran t_cross_rise_s when v(xdut.gp)=v(xdut.gn) cross=1 from=1.9u to=2.4u
  meas tran t_cross_fall_s when v(xdut.gp)=v(xdut.gn) cross=1 from=2.4u to=2.9u
  meas tran vgate_rise_v find v(xdut.gp) at=t_cross_rise_s
  meas tran vgate_fall_v find v(xdut.gp) at=t_cross_fall_s
  let tpd_rise_ns = (t_cross_rise_s - t_in_rise_s) * 1e9
  let tpd_fall_ns = (t_cross_fall_s - t_in_fall_s) * 1e9
  let skew_ps = abs(tpd_rise_ns - tpd_fall_ns) * 1e3
  let vcross_v = max(vgate_rise_v, vgate_fall_v)

  * CELL NODE DURING SWITCHING
  meas tran vcell_settled_v find v(cell) at=1.95u
  meas tran vcell_max_rise_v max v(cell) from=1.99u to=2.1u
  meas tran vcell_min_rise_v min v(cell) from=1.99u to=2.1u
  meas tran vcell_max_fall_v max v(cell) from=2.49u to=2.6u
  meas tran vcell_min_fall_v min v(cell) from=2.49u to=2.6u
  let excursions = vector(4)
  let excursions[0] = vcell_max_rise_v - vcell_settled_v
  let excursions[1] = vcell_settled_v - vcell_min_rise_v
  let excursions[2] = vcell_max_fall_v - vcell_settled_v
  let excursions[3] = vcell_settled_v - vcell_min_fall_v
  let cell_dip_v = vecmax(excursions)

  * OUTPUT TRANSITIONS
  meas tran voutp_before_v find v(outp) at=1.98u
  meas tran voutp_high_v find v(outp) at=2.45u
  meas tran voutp_after_v find v(outp) at=2.95u
  meas tran voutn_before_v find v(outn) at=1.98u
  meas tran voutn_low_v find v(outn) at=2.45u
  meas tran voutn_after_v find v(outn) at=2.95u
  let low = 0.1 * 62.7u * 1.8k
  let high = 0.9 * 62.7u * 1.8k
  let outp_rose = (voutp_before_v lt low) * (voutp_high_v gt high)
  let outp_fell = (voutp_high_v gt high) * (voutp_after_v lt low)
  let outn_fell = (voutn_before_v gt high) * (voutn_low_v lt low)
  let outn_rose = (voutn_low_v lt low) * (voutn_after_v gt high)
  let flips = outp_rose + outp_fell + outn_fell + outn_rose

  * QUIESCENT CURRENT
  meas tran iavdd_high_a avg i(vavdd) from=2.35u to=2.45u
  meas tran iavdd_low_a avg i(vavdd) from=2.85u to=2.95u
  meas tran idvdd_low_a avg i(vdvdd) from=2.85u to=2.95u
  let i_quiescent_na = max(abs(iavdd_high_a), abs(iavdd_low_a)) * 1e9
  let i_dvdd_quiescent_na = abs(idvdd_low_a) * 1e9

  echo "tpd_rise{$tag}_ns = $&tpd_rise_ns"
  echo "tpd_fall{$tag}_ns = $&tpd_fall_ns"
  echo "skew{$tag}_ps = $&skew_ps"
  echo "vcross{$tag}_v = $&vcross_v"
  echo "cell_dip{$tag}_v = $&cell_dip_v"
  echo "vcell{$tag}_v = $&vcell_settled_v"
  echo "flips{$tag} = $&flips"
  echo "i_quiescent{$tag}_na = $&i_quiescent_na"
  echo "i_dvdd_quiescent{$tag}_na = $&i_dvdd_quiescent_na"

  let pass = pass + 1
end
.endc
