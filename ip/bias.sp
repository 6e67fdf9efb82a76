* =============================================================================
* bias.sp                   bias currents and cascode levels from IBIAS
* =============================================================================
.subckt bias IBIAS PB PC NC IWIN ITL EN VIN VSS

* enable complement
XMEP   ENB     EN      VIN     VIN   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN   ENB     EN      VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias off while EN is low
*   Every line is held at the level that cuts its devices off. Long
*   channels keep the leakage of the open switches far below the line
*   currents at ff_hot.
XMOI   IBIAS   ENB     VSS     VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON   NC      ENB     VSS     VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOB   PB      EN      VIN     VIN   sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOC   PC      EN      VIN     VIN   sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference, 10 uA into IBIAS
*   IBIAS is also the NMOS bias line of ea and limit_sense (4u/2u per 10 uA)
XMN0   IBIAS   IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS reference, 10 uA per 32u/1u
*   wide so that the folding sources stay in weak inversion
XMN1   PB      IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP0   PB      PB      VIN     VIN   sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* window and test load currents, 2 uA and 1 uA sourced
XMPW   IWIN    PB      VIN     VIN   sg13_lv_pmos w=6.4u l=1u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
XMPT   ITL     PB      VIN     VIN   sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* PMOS cascode level, VIN - 0.2 V - Vsg
*   40 kOhm at 5 uA leaves 0.2 V across the folding sources, and the diode
*   runs at the density of the ea cascodes
XRP    VIN     CASP    VSS   rppd w=1u l=147u
XMN2   PC      IBIAS   VSS     VSS   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3   PC      PC      CASP    VIN   sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* NMOS cascode level, 0.2 V + Vgs
XMP4   NC      PB      VIN     VIN   sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMN3   NC      NC      CASN    VSS   sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRN    CASN    VSS     VSS   rppd w=1u l=147u

* wire loads, removed once drawn
CWB    IBIAS   0       40f
CWP    PB      0       40f
CWC    PC      0       20f
CWN    NC      0       20f
.ends
