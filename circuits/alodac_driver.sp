.subckt alodac_driver AVDD DVDD VSS IN CELL OUTP OUTN VBP VONG weight=16

* One driver for every cell. weight is the cell's current in array units: 16 for a
* unary cell, 8, 4, 2 and 1 for the binary cells B3 to B0. The switch pair is scaled to
* the weight, so that it carries its cell's current at a unary switch's density and
* turns over with 2^j/16 of a unary pair's charge; at a carry the pairs that turn on
* and those that turn off then move the same charge. The last stage scales with it down
* to weight 4, the smallest whose devices stay at or above the kit's 0.30 um; B1 and B0
* keep weight 4's last stage and make up the rest of its load with gate-only fingers.
* The stages before the last are the same in every driver, and so is the load that the
* buffers see, so that the drivers of all weights switch within about 16 ps of each other
* at every corner (scratch deck of five drivers behind the kit's flip-flop).

* INPUT
* Both latch sides are pulled down by a common-gate NMOS whose source falls: shp from a,
* the inverse of IN, when IN rises, and shn from IN itself, the register's output, when
* IN falls. A falling source is an NMOS pull-down in both paths, so the two directions
* keep within 70 ps of each other at every corner; an inverter's PMOS in one path put
* them 120 ps apart at slow_cold and 100 ps the other way at fast_hot. xinn's width sets
* the tt balance. The DVDD PMOS sits in its own n-well on DVDD, because an AVDD well
* would raise its |V_T| by body effect beyond 1.08 V.
xinn a IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1          ; also sinks the shp branch
xinp a IN DVDD DVDD sg13_hv_pmos w=2.7u l=0.4u ng=1

* LEVEL SHIFTER
* Long, narrow latch PMOS against wide NMOS, because the NMOS have only 0.2 to 0.3 V of
* overdrive at ss, -40 C, 3.6 V.
xlsn1 shp DVDD a VSS sg13_hv_nmos w=8u l=0.45u ng=4       ; common gate, on when a falls
xlsn2 shn DVDD IN VSS sg13_hv_nmos w=8u l=0.45u ng=4      ; common gate, on when IN falls
xlsp1 shp shn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1     ; weak pull-up, W/L 0.15
xlsp2 shn shp AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1

* SWITCH GATE DRIVERS
* Each gate follows the latch side that falls first, and the last stage pulls down
* harder than it pulls up, so the gates cross low and one switch is always on. The last
* stage is 4 um and 1.5 um at weight 16 and scales down to weight 4.
xbufpn gpb shp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufpp gpb shp AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvpn gp gpb onlevel VSS sg13_hv_nmos w={0.25u*max(weight, 4)} l=0.45u ng=1       ; fast fall, switch turns on first
xdrvpp gp gpb AVDD AVDD sg13_hv_pmos w={0.09375u*max(weight, 4)} l=0.4u ng=1       ; slow rise, switch turns off late
xbufnn gnb shn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufnp gnb shn AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvnn gn gnb onlevel VSS sg13_hv_nmos w={0.25u*max(weight, 4)} l=0.45u ng=1
xdrvnp gn gnb AVDD AVDD sg13_hv_pmos w={0.09375u*max(weight, 4)} l=0.4u ng=1

* BUFFER LOAD
* Gate-only devices on the buffer outputs make up 0.7 of the last stage that a smaller
* weight leaves out (0.3 um at weight 16), so that every buffer switches at the same
* time. A last-stage device adds its Miller charge to its gate and these do not, which
* is why 0.7 and not all of it matched the delays (scratch runs through the register's
* flops at tt).
xdpn VSS gpb VSS VSS sg13_hv_nmos w={0.3u + 0.7*(4u - 0.25u*max(weight, 4))} l=0.45u ng=1
xdpp AVDD gpb AVDD AVDD sg13_hv_pmos w={0.3u + 0.7*(1.5u - 0.09375u*max(weight, 4))} l=0.4u ng=1
xdnn VSS gnb VSS VSS sg13_hv_nmos w={0.3u + 0.7*(4u - 0.25u*max(weight, 4))} l=0.45u ng=1
xdnp AVDD gnb AVDD AVDD sg13_hv_pmos w={0.3u + 0.7*(1.5u - 0.09375u*max(weight, 4))} l=0.4u ng=1

* ON LEVEL
* The on gate rests on a PMOS follower whose gate is the bias block's VONG, so the on
* level tracks the switch's own |V_T| and holds the on switch in saturation from 0 to
* 1.8 V out at every corner. The follower takes its own gate's charge to VSS, so that a
* gate moves no other cell, and sits in its own n-well at its source like the bias
* block's copy. Array source fingers on VBP bleed a current that follows IREF into it,
* two in a unary driver and one in a binary one, so the follower runs at the copy's
* density (0.078 uA/um) and its V_SG is the copy's.
xfol onlevel VONG VSS onlevel sg13_hv_pmos w={weight >= 16 ? 20u : 10u} l=0.45u ng={weight >= 16 ? 2 : 1}     ; own well
xbleed onlevel VBP AVDD AVDD sg13_hv_pmos w={weight >= 16 ? 6.4u : 3.2u} l=3.2u ng={weight >= 16 ? 2 : 1}    ; 1.56 or 0.78 uA

* SWITCH PAIR
* 7 um fingers of L 0.7 um, W/L 60 at weight 16: six fingers at weight 16, three at 8,
* one narrower finger below. With its gate on the on level a unary switch moves its
* source by 6.6 mV between 0 and 1.8 V out at fast_hot with AVDD at 3.0 V, the worst
* case, against 8.7 mV at L 0.6 um and 5.2 mV at L 0.8 um (DC runs of the whole core with
* the array's schematic, scratch decks not kept).
* The longer L buys that margin under the 10 mV of cell_move with more gate charge:
* 127 to 128 read 28.9, 32.2 and 36.7 pVs at L 0.6, 0.7 and 0.8 um (scratch runs at tt).
xswp OUTP gp CELL AVDD sg13_hv_pmos w={2.625u*weight} l=0.7u ng={weight >= 16 ? 6 : weight >= 8 ? 3 : 1}
xswn OUTN gn CELL AVDD sg13_hv_pmos w={2.625u*weight} l=0.7u ng={weight >= 16 ? 6 : weight >= 8 ? 3 : 1}

* GATE-ONLY FINGERS
* Source, drain and well on AVDD, so their charge never reaches an output. Below weight
* 4 they make up 0.6 of the switch width that weight 4's last stage expects (a channel
* tied to AVDD stays inverted longer than a switch's as the gate rises, so it loads the
* rising edge more). At weight 4 and above they are the 0.30 um minimum.
xswpt AVDD gp AVDD AVDD sg13_hv_pmos w={max(0.3u, 0.6*2.625u*(4 - weight))} l=0.7u ng=1
xswnt AVDD gn AVDD AVDD sg13_hv_pmos w={max(0.3u, 0.6*2.625u*(4 - weight))} l=0.7u ng=1

.ends alodac_driver
