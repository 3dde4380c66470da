alodac_range block testbench
.include circuits/alodac_range.sp
.include circuits/alodac_array.sp
.include circuits/alodac_array_mesh.sp

.param avdd_level={vdd}

* SOLVER
* KLU, because Sparse 1.3 stalls in the operating point of the full array at slow_cold
.option klu

* SUPPLIES
* ramped from zero so the level shifter powers up as it will on the chip
vavdd AVDD 0 pwl(0 0 1u {avdd_level})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})

* RANGE
* low, high at 10 us, low again at 20 us, through 1 kOhm with 1 ns edges
vrange range_src 0 pwl(0 0 10u 0 10.001u {dvdd} 20u {dvdd} 20.001u 0)
rrange range_src RANGE 1k

* BIAS STAND-INS
* IB1 of alodac_ref
ib1 VBP 0 pwl(0 0 1u 40u)
* Each cascode generator is a diode of 13 array cascodes, 0.38 V below AVDD,
* on the same 10 uA sink as the real alodac_bias.
vcascs AVDD casc_src 0.38
xcascd VCASC VCASC casc_src AVDD sg13_hv_pmos w=13u l=1u ng=13
ib2 VCASC 0 pwl(0 0 1u 10u)
vcasrs AVDD casr_src 0.38
xcasrd VCASR0 VCASR0 casr_src AVDD sg13_hv_pmos w=13u l=1u ng=13
ib3 VCASR0 0 pwl(0 0 1u 10u)

* DEVICES UNDER TEST
* the range switch draws its AVDD through its own meter
vmeter AVDD avdd_range 0
xdut avdd_range DVDD 0 RANGE VCASR0 VCASR alodac_range
xarray AVDD VBP VCASC VCASR CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL CELL alodac_array

* SHIFTER AT 3.6 V
* A second switch on a 3.6 V AVDD, where the latch PMOS are strongest against
* the DVDD pull-downs. At slow_cold this is the worst crossing for the flip.
vavdd_top AVDD_TOP 0 pwl(0 0 1u 3.6)
vtops AVDD_TOP top_src 0.38
xtopd VCASR0_TOP VCASR0_TOP top_src AVDD_TOP sg13_hv_pmos w=13u l=1u ng=13
itop VCASR0_TOP 0 pwl(0 0 1u 10u)
xtop AVDD_TOP DVDD 0 RANGE VCASR0_TOP VCASR_TOP alodac_range
* 1020 cascode gates of about 3 fF
xctop VCASR_TOP AVDD_TOP cap_cmim w=45u l=45u

* OUTPUT HOLD
* All cells are joined and held at 1.8 V, so the source reads the full-scale current.
* It ramps with AVDD to keep the cell drains from forward-biasing into the n-well.
vcell CELL 0 pwl(0 0 1u 1.8)

.control
set num_threads=1
save AVDD VBP VCASR VCASR0 RANGE vcell#branch vmeter#branch VCASR_TOP VCASR0_TOP xdut.pass_gn xdut.pass_fb xdut.pull_gn
tran 5n 30u 0 20n

let total = vcell#branch*1e6
let step_time = 10u
meas tran fs_hi_final avg total from=19.5u to=19.9u
meas tran fs_lo_final avg total from=29.5u to=29.9u
meas tran fs_lo_start avg total from=9.5u to=9.9u
echo "fs_hi_ua = $&fs_hi_final"
echo "fs_lo_ua = $&fs_lo_final"
echo "fs_lo_before_ua = $&fs_lo_start"

* RECOVERY
* last sample outside the 0.2 % band after each edge
let count = length(time)
let index = 0
let last_up = 0
let last_down = 0
let band_hi = 0.002*fs_hi_final
let band_lo = 0.002*fs_lo_final
while index < count
  let t = time[index]
  if t > 10u
    if t < 19.9u
      if abs(total[index] - fs_hi_final) > band_hi
        let last_up = t
      end
    end
  end
  if t > 20u
    if t < 29.9u
      if abs(total[index] - fs_lo_final) > band_lo
        let last_down = t
      end
    end
  end
  let index = index + 1
end
let rec_up = (last_up - 10u)*1e6
let rec_down = (last_down - 20u)*1e6
echo "rec_up_us = $&rec_up"
echo "rec_down_us = $&rec_down"

* BREAK BEFORE MAKE
* gates counted on 0.5 V past their rail, well before either device conducts
let gate_on = v(AVDD)[count-1] - 0.5
meas tran pull_off_at when v(xdut.pull_gn)=$&gate_on rise=1 from=10u to=20u
meas tran passp_on_at when v(xdut.pass_gn)=$&gate_on fall=1 from=10u to=20u
meas tran passn_on_at when v(xdut.pass_fb)=0.5 rise=1 from=10u to=20u
meas tran passp_off_at when v(xdut.pass_gn)=$&gate_on rise=1 from=20u
meas tran passn_off_at when v(xdut.pass_fb)=0.5 fall=1 from=20u
meas tran pull_on_at when v(xdut.pull_gn)=$&gate_on fall=1 from=20u
let gap_up = (min(passp_on_at, passn_on_at) - pull_off_at)*1e9
let gap_down = (pull_on_at - max(passp_off_at, passn_off_at))*1e9
let shift_delay = (pull_off_at - 10u)*1e9
echo "bbm_gap_up_ns = $&gap_up"
echo "bbm_gap_down_ns = $&gap_down"
echo "shift_delay_up_ns = $&shift_delay"

* SETTLED LEVELS
meas tran vcasr_hi avg VCASR from=19.5u to=19.9u
meas tran vcasr0_hi avg VCASR0 from=19.5u to=19.9u
meas tran vcasr_lo avg VCASR from=29.5u to=29.9u
let avdd_gap = v(AVDD)[count-1] - vcasr_lo
let offset = vcasr_hi - vcasr0_hi
echo "vcasr_offset_hi_v = $&offset"
echo "vcasr0_hi_v = $&vcasr0_hi"
echo "vcasr_pullup_gap_v = $&avdd_gap"
meas tran iavdd_range_lo avg vmeter#branch from=29.5u to=29.9u
meas tran iavdd_range_hi avg vmeter#branch from=19.5u to=19.9u
let leak_lo = iavdd_range_lo*1e6
let leak_hi = iavdd_range_hi*1e6
echo "iavdd_range_lo_ua = $&leak_lo"
echo "iavdd_range_hi_ua = $&leak_hi"

* SWITCH AT 3.6 V
meas tran top_hi avg v(VCASR_TOP) from=19.5u to=19.9u
meas tran top0_hi avg v(VCASR0_TOP) from=19.5u to=19.9u
meas tran top_lo avg v(VCASR_TOP) from=29.5u to=29.9u
let top_offset = top_hi - top0_hi
let top_gap = 3.6 - top_lo
echo "top_vcasr_offset_hi_v = $&top_offset"
echo "top_vcasr_pullup_gap_v = $&top_gap"
.endc
.end
