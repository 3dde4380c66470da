.subckt alodac_bias AVDD VSS VCASC VCASR0 VONG VGO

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

* ON-LEVEL GENERATOR
* The reference's IB4 draws 10 uA down one copy of a cell's on path. xto repeats the
* source fingers' V_SD as xtc does, so "to" sits where every cascode's source sits. xro
* drops the 0.4 V that each cascode keeps across it. xso is a switch at a switch's
* current density, so "so" is the gate level that puts a switch's source at "cs". xfo is
* a driver's follower at a follower's current density, so VONG is the follower gate that
* holds each driver's on gate at "so". A switch's source then sits 0.4 V under its
* cascodes' sources at every corner and supply, so both stay in saturation with the
* output at 1.8 V: at least 0.14 V above V_DSsat for the switch and 0.16 V for the
* cascode, both least at fast_hot with AVDD at 3.0 V (DC runs of the whole core with the
* array's schematic, code 255, scratch decks not kept). The level tracks the switch's own |V_T| with body effect, which an NMOS diode's
* V_GS would not (it falls with temperature as 1.8 V less |V_T| rises).
xto to VGO AVDD AVDD sg13_hv_pmos w=5.2u l=3.2u ng=1        ; xtc at its current, W/L 1.6
xro to cs VSS rppd w=0.5u l=79u                              ; 40 kOhm, 0.4 V at 10 uA
xso so so cs AVDD sg13_hv_pmos w=7u l=0.7u ng=1              ; 1.43 uA/um, a unary switch 1.49
xfo VONG VONG so so sg13_hv_pmos w=128u l=0.45u ng=16        ; own well, 0.078 uA/um as a follower
* Each driver's follower kicks VONG through its C_gs as its gate lands and takes the charge
* back as the gate settles. 2 pF to AVDD holds the kick of all 19 gates at a full-scale step
* to about 0.1 V for about 10 ns, gives 127 to 128 the same glitch area as 5 pF, and lets
* VONG start from AVDD and come within 10 mV of its level 1.5 us after the supply ramp
* (scratch runs at tt and fast_hot); 10 pF took microseconds longer.
xcvong VONG AVDD cap_cmim w=36u l=36u                        ; 2 pF

* ON-LEVEL CHAIN'S OWN CASCODE GATE
* xto's gate is a copy of VCASC from its own generator on the reference's IB5, not VCASC
* itself: a RANGE edge kicks VCASC by about 0.6 V for a microsecond or two (range_change
* bench), and every on level would follow it.
xtg tg VGO AVDD AVDD sg13_hv_pmos w=2.6u l=3.2u ng=1         ; xtc at half its current
xcg VGO VGO tg AVDD sg13_hv_pmos w=6.5u l=1u ng=1            ; 13 array cascodes at half their current each
.ends
