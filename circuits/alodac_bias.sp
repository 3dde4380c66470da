.subckt alodac_bias AVDD VCASC VCASR0

* VCASC GENERATOR
* The reference's IB2 sinks 10 uA from VCASC.

* Triode device, W/L 1.6 at the finger's L
* Its V_SD is the V_SD of every array source finger, about V_DSsat + 0.16 V at tt.
xtc tc VCASC AVDD AVDD sg13_hv_pmos w=5.2u l=3.2u ng=1

* Array cascodes at 0.77 uA each
* They share the array's n-well at AVDD, so VCASC carries the cascode body effect.
xcc00 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc01 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc02 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc03 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc04 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc05 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc06 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc07 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc08 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc09 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc10 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc11 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1
xcc12 VCASC VCASC tc AVDD sg13_hv_pmos w=1u l=1u ng=1

* VCASR0 GENERATOR
* A separate copy on IB3, so the range switch never loads VCASC.
xtr tr VCASR0 AVDD AVDD sg13_hv_pmos w=5.2u l=3.2u ng=1
xcr00 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr01 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr02 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr03 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr04 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr05 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr06 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr07 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr08 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr09 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr10 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr11 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
xcr12 VCASR0 VCASR0 tr AVDD sg13_hv_pmos w=1u l=1u ng=1
.ends
