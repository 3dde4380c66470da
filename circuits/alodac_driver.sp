.subckt alodac_driver AVDD DVDD VSS IN CELL OUTP OUTN

* INPUT INVERTERS ON DVDD
* Two inverters in parallel, one for each side of the level shifter, so both
* sides are one stage from IN. The DVDD PMOS sit in their own n-well on DVDD,
* because an AVDD well would raise their |V_T| by body effect beyond 1.08 V.
* Their sizes set the skew between switch pairs turning on and off at tt.
xinn a IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1          ; also sinks the common-gate branch
xinp a IN DVDD DVDD sg13_hv_pmos w=2.7u l=0.4u ng=1
xinbn b IN VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
xinbp b IN DVDD DVDD sg13_hv_pmos w=4.5u l=0.4u ng=1

* LEVEL SHIFTER
* The shp side is pulled down by a common-gate NMOS from a and the shn side by a
* common-source NMOS on b, so each side turns on as its input crosses about
* DVDD/2. Long, narrow latch PMOS against wide NMOS, because the NMOS have only
* 0.2 to 0.3 V of overdrive at ss, -40 C, 3.6 V.
xlsn1 shp DVDD a VSS sg13_hv_nmos w=8u l=0.45u ng=4       ; common gate, on when a falls
xlsn2 shn b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2        ; common source, on when b rises
xlsp1 shp shn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1     ; weak pull-up, W/L 0.15
xlsp2 shn shp AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1

* SWITCH GATE DRIVERS
* Each gate follows the latch side that falls first, and the last stage pulls
* down harder than it pulls up, so the gates cross low and one switch is
* always on.
xbufpn gpb shp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufpp gpb shp AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvpn gp gpb onlevel VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; fast fall, switch turns on first
xdrvpp gp gpb AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u ng=1   ; slow rise, switch turns off late
xbufnn gnb shn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xbufnp gnb shn AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
xdrvnn gn gnb onlevel VSS sg13_hv_nmos w=4u l=0.45u ng=1
xdrvnp gn gnb AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u ng=1

* ON LEVEL
* The on gate rests on a diode held by a small bleed instead of on VSS, so the
* on switch stays near saturation and the cell node stays put whichever output
* it drives. Each driver has its own diode, so that a gate's charge moves no
* other cell. It sits near 0.54 V at tt and 0.67 V at ss, -40 C, 3.6 V, short of
* the 0.8 V that would hold the switch on the high output in saturation at 1.8 V.
xclamp onlevel onlevel VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2   ; weak inversion at the bleed
xbleed onlevel VSS AVDD AVDD sg13_hv_pmos w=0.3u l=40u ng=1      ; 0.75 uA at tt

* SWITCH PAIR
* L is 0.6 um for output resistance near the saturation edge. With the gate at
* 0.6 V the cell node moves 21 mV between 0 and 1.8 V out, against 49 mV at 0.4 um.
xswp OUTP gp CELL AVDD sg13_hv_pmos w=36u l=0.6u ng=6     ; W/L 60
xswn OUTN gn CELL AVDD sg13_hv_pmos w=36u l=0.6u ng=6

* FEEDTHROUGH CANCELLATION
* Each output also sees its own gate's inverse, the last stage's input, through
* a MIM capacitor (3.8 fF) of about the switch's effective C_gd scaled by the
* two swings (2.76 V on the gate, 3.3 V on its input). The two edges are 0.1 to
* 0.2 ns apart, so the gate's charge is taken back as it arrives. Coupling
* from the other gate instead leaves a 1 ns dipole, because the gate that
* turns off rises that much later.
xcfp gpb OUTP cap_cmim w=1.53u l=1.53u
xcfn gnb OUTN cap_cmim w=1.53u l=1.53u

.ends alodac_driver
