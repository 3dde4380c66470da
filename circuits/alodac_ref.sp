.subckt alodac_ref AVDD VSS IREF IB1 IB2 IB3 IB4 IB5

* INPUT
* Low-voltage cascode input, so IREF sits at one V_GS (0.73 V at tt) and the bench's 10 MOhm takes 0.73%.
* Mirror unit at 10 uA, W/L 8, V_OV 0.16 V, W*L 288 um2
* Cascode unit W/L 8
xmcin  IREF vcn   sin   VSS sg13_hv_nmos w=32u l=4u ng=4
xmin   sin  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6

* IB1 40 UA
xmc1a  IB1  vcn   s1a   VSS sg13_hv_nmos w=32u l=4u ng=4
xm1a   s1a  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6
xmc1b  IB1  vcn   s1b   VSS sg13_hv_nmos w=32u l=4u ng=4
xm1b   s1b  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6
xmc1c  IB1  vcn   s1c   VSS sg13_hv_nmos w=32u l=4u ng=4
xm1c   s1c  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6
xmc1d  IB1  vcn   s1d   VSS sg13_hv_nmos w=32u l=4u ng=4
xm1d   s1d  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6

* IB2 AND IB3 10 UA
xmc2   IB2  vcn   s2    VSS sg13_hv_nmos w=32u l=4u ng=4
xm2    s2   IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6
xmc3   IB3  vcn   s3    VSS sg13_hv_nmos w=32u l=4u ng=4
xm3    s3   IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6

* CASCODE BIAS LEG
* Half unit at 5 uA
xmb    pg   IREF  VSS   VSS sg13_hv_nmos w=24u l=6u ng=3

* PMOS mirror, V_OV 0.26 V
xpd    pg   pg    AVDD  AVDD sg13_hv_pmos w=8u l=2u ng=1
xpo    vcn  pg    AVDD  AVDD sg13_hv_pmos w=8u l=2u ng=1

* Half cascode stacked on a triode device
* The diode repeats the cascodes' body effect, and the triode device (V_OV about 0.5 V on purpose)
* sets the mirror drains at V_DSsat + 0.1 V.
xmcb   vcn  vcn   sb    VSS sg13_hv_nmos w=16u l=4u ng=2
xmt    sb   vcn   VSS   VSS sg13_hv_nmos w=2u l=4u ng=1

* IB4 10 UA
* One unit for the bias block's on-level chain, with no cascode: the chain leaves its
* drain at about 0.35 V at 3.0 V, slow and cold, above the unit's V_OV of 0.16 V.
xm4    IB4  IREF  VSS   VSS sg13_hv_nmos w=48u l=6u ng=6

* IB5 5 UA
* Half unit for the on-level chain's own cascode-gate copy, cascoded as IB2 and IB3.
xmc5   IB5  vcn   s5    VSS sg13_hv_nmos w=16u l=4u ng=2
xm5    s5   IREF  VSS   VSS sg13_hv_nmos w=24u l=6u ng=3
.ends
