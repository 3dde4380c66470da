Kit characterisation: early voltage per length of sg13_hv_pmos at the array's current density

* Each length has W/L = 1 and the finger current, so V_OV sits near the array's 0.19 V.
* vsd sets V_SD directly; V_A = I_D / g_ds is averaged over V_SD 1.0 to 1.6 V, where a cascode holds its source finger.
vs s 0 {vdd}
vsd s d 1.3

* L = 1 um
ib1 g1 0 0.784u
xdiode1 g1 g1 s s sg13_hv_pmos w=1u l=1u ng=1
xdev1 d1 g1 s s sg13_hv_pmos w=1u l=1u ng=1
vm1 d1 d 0

* L = 2 um
ib2 g2 0 0.784u
xdiode2 g2 g2 s s sg13_hv_pmos w=2u l=2u ng=1
xdev2 d2 g2 s s sg13_hv_pmos w=2u l=2u ng=1
vm2 d2 d 0

* L = 3.2 um
ib3p2 g3p2 0 0.784u
xdiode3p2 g3p2 g3p2 s s sg13_hv_pmos w=3.2u l=3.2u ng=1
xdev3p2 d3p2 g3p2 s s sg13_hv_pmos w=3.2u l=3.2u ng=1
vm3p2 d3p2 d 0

* L = 4 um
ib4 g4 0 0.784u
xdiode4 g4 g4 s s sg13_hv_pmos w=4u l=4u ng=1
xdev4 d4 g4 s s sg13_hv_pmos w=4u l=4u ng=1
vm4 d4 d 0

.control
set num_threads=1
dc vsd 0.8 1.8 0.01
let id1 = abs(i(vm1))
let va1 = id1 / abs(deriv(id1))
meas dc va_l1_v avg va1 from=1.0 to=1.6
let va_per_um_l1 = va_l1_v / 1
echo "va_per_um_l1 = $&va_per_um_l1"
let id2 = abs(i(vm2))
let va2 = id2 / abs(deriv(id2))
meas dc va_l2_v avg va2 from=1.0 to=1.6
let va_per_um_l2 = va_l2_v / 2
echo "va_per_um_l2 = $&va_per_um_l2"
let id3p2 = abs(i(vm3p2))
let va3p2 = id3p2 / abs(deriv(id3p2))
meas dc va_l3p2_v avg va3p2 from=1.0 to=1.6
let va_per_um_l3p2 = va_l3p2_v / 3.2
echo "va_per_um_l3p2 = $&va_per_um_l3p2"
let id4 = abs(i(vm4))
let va4 = id4 / abs(deriv(id4))
meas dc va_l4_v avg va4 from=1.0 to=1.6
let va_per_um_l4 = va_l4_v / 4
echo "va_per_um_l4 = $&va_per_um_l4"
.endc
.end
