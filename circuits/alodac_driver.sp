.subckt alodac_driver AVDD DVDD VSS IN CELL OUTP OUTN

* INPUT BUFFERS ON DVDD
* The DVDD PMOS sit in their own n-well on DVDD, because an AVDD well would
* raise their |V_T| by body effect beyond the 1.08 V supply.
xinv1n inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xinv1p inb IN DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1     ; skew tracks corners best at 2u
xinv2n ind inb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xinv2p ind inb DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1

* LEVEL SHIFTER
* Long, narrow latch PMOS against wide NMOS: the NMOS must win with only
* 0.2 to 0.3 V of overdrive at ss, -40 C, DVDD 1.08 V and AVDD 3.6 V.
xlsn1 shp ind VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2      ; still flips at DVDD 0.8 V, ss, -40 C, 3.6 V
xlsn2 shn inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xlsp1 shp shn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1     ; weak pull-up, W/L 0.15
xlsp2 shn shp AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1

* SWITCH GATE DRIVERS
* Each gate follows the latch side that falls first, and the last stage pulls
* down harder than it pulls up, so the gates cross low and one switch is
* always on.
xbufpn gpb shp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufpp gpb shp AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvpn gp gpb VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1      ; fast fall, switch turns on first
xdrvpp gp gpb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1     ; slow rise, switch turns off late
xbufnn gnb shn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufnp gnb shn AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvnn gn gnb VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
xdrvnp gn gnb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1

* SWITCH PAIR
xswp OUTP gp CELL AVDD sg13_hv_pmos w=24u l=0.4u ng=4     ; W/L 60, CELL 1.835 V at 62.7 uA, 1.8 V out, ss, -40 C, 3.0 V
xswn OUTN gn CELL AVDD sg13_hv_pmos w=24u l=0.4u ng=4

.ends alodac_driver
