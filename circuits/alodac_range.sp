.subckt alodac_range AVDD DVDD VSS RANGE VCASR0 VCASR

* INPUT INVERTER
xinp rangeb RANGE DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1
xinn rangeb RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* LEVEL SHIFTER
* The pull-downs see only 0.2 to 0.3 V of overdrive at ss, -40 C and DVDD 1.08 V,
* while the latch PMOS see all of AVDD, so the PMOS are long and narrow.
xlsn1 shiftb RANGE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xlsn2 shift rangeb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xlsp1 shiftb shift AVDD AVDD sg13_hv_pmos w=0.3u l=4u ng=1
xlsp2 shift shiftb AVDD AVDD sg13_hv_pmos w=0.3u l=4u ng=1

* LATCH BUFFERS
xb1p high shiftb AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
xb1n high shiftb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xb2p low shift AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
xb2n low shift VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* BREAK BEFORE MAKE
* pass_on = NOR(low, pull_fb), pull_on = NOR(high, pass_fb), each fed back from
* the far end of its own gate drive
xnap1 nap1 low AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xnap2 pass_on pull_fb nap1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xnan1 pass_on low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xnan2 pass_on pull_fb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xnbp1 nbp1 high AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xnbp2 pull_on pass_fb nbp1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xnbn1 pull_on high VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xnbn2 pull_on pass_fb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* GATE DRIVERS
xpdp1 pass_gn pass_on AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xpdn1 pass_gn pass_on VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpdp2 pass_fb pass_gn AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xpdn2 pass_fb pass_gn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

xudp1 pull_gn pull_on AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xudn1 pull_gn pull_on VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Weak NMOS, so pull_fb falls only once pull_gn is near AVDD and the pull-up is off.
xudp2 pull_fb pull_gn AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xudn2 pull_fb pull_gn VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1

* PASS GATE
* pass_fb is the NMOS gate, so the feedback waits for the slower half
xpassp VCASR pass_gn VCASR0 AVDD sg13_hv_pmos w=10u l=0.45u ng=2
xpassn VCASR pass_fb VCASR0 VSS sg13_hv_nmos w=10u l=0.45u ng=2

* PULL-UP
xpull VCASR pull_gn AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=2
.ends alodac_range
