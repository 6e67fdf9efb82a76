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
XMOT   ITLP    EN      VIN     VIN   sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference, 10 uA into IBIAS
*   IBIAS is also the NMOS bias line of ea and limit_sense (4u/2u per 10 uA)
XMN0   IBIAS   IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS reference, 10 uA per 32u/1u
*   wide so that the folding sources stay in weak inversion
XMN1   PB      IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP0   PB      PB      VIN     VIN   sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* window current, 2 uA sourced
XMPW   IWIN    PB      VIN     VIN   sg13_lv_pmos w=6.4u l=1u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u

* test load current, 1 uA sourced
*   XMN1 copies XMN0 with 0.4 V more on its drain, so PB runs about 11 %
*   high at tt and would carry the test load's steps with it. ITL has a
*   copy of XMN0 of its own, cascoded so that its drain sits at the diode's
*   voltage, and a PMOS mirror whose diode and output see the same drain
*   voltage. The copy is XMN0's twin at the full 10 uA, because every
*   smaller copy tried read 3 % or more off at some corner.
XMN4   ITLN    IBIAS   VSS     VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5   ITLP    ITLG    ITLN    VSS   sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* cascode gate, one XMN0 Vgs and one XMN5 Vgs above VSS
*   each diode at the current density of the device that it stands for
XMPG   ITLG    PB      VIN     VIN   sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMN6   ITLG    ITLG    ITLS    VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7   ITLS    ITLS    VSS     VSS   sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS mirror 10:1 in equal fingers, low-voltage cascodes on PC
*   L = 2 um cuts the sigma of ITL under mismatch from 2.7 to 2.3 % at tt
XMPD   ITLD    ITLP    VIN     VIN   sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMPE   ITLP    PC      ITLD    VIN   sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMPT   ITLX    ITLP    VIN     VIN   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPU   ITL     PC      ITLX    VIN   sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
