* =============================================================================
* limit_sense.sp            replica current comparator and drain equaliser
* =============================================================================
.subckt limit_sense RD VOUT SNS EQ CLAMP IBIAS PB PC EN VIN VSS

* enable complement
XMEP   ENB     EN      VIN     VIN   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN   ENB     EN      VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* rest state while EN is low
*   SNS low and CLAMP at VIN keep the clamp off the pass gate, and EQ at
*   VIN opens the series device. Long channels keep the open switches'
*   leakage off the sink and the comparator.
XMOS   SNS     ENB     VSS     VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOC   CLAMP   EN      VIN     VIN   sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOE   EQ      EN      VIN     VIN   sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference sink, 32.8 uA
*   I_LIM = 640 x 32.8 uA = 21 mA. The sink takes only what the replica
*   brings, so it costs nothing at light load.
XMREF  SNS     IBIAS   VSS     VSS   sg13_lv_nmos w=13.12u l=2u ng=4 as=3.477p ad=2.493p ps=21.8u pd=14.64u

* comparator, mirrored by the clamp in limit_clamp
*   The 1 uA pull-up must be overcome before the diode conducts, so leakage
*   of the comparator at ff_hot never reaches the pass gate.
XMPU   CLAMP   PB      VIN     VIN   sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMCMP  CLAMP   SNS     VSS     VSS   sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDIO  CLAMP   CLAMP   VIN     VIN   sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* equaliser, folded NMOS pair at 2.5 uA
*   NMOS inputs because VOUT sits only 0.29 V below VIN at 1.14 V
XMT    TAIL    IBIAS   VSS     VSS   sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA    FOLDA   VOUT    TAIL    VSS   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB    FOLDB   RD      TAIL    VSS   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFA   FOLDA   PB      VIN     VIN   sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMFB   FOLDB   PB      VIN     VIN   sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMCA   MIRROR  PC      FOLDA   VIN   sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB   EQ      PC      FOLDB   VIN   sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBA   MIRROR  MIRROR  VSS     VSS   sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB   EQ      MIRROR  VSS     VSS   sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equaliser compensation
XCE    EQ      VSS     cap_cmim w=10u l=10u

* sense node compensation
*   The pass gate is the limit loop's dominant pole. 5.4 pF with a 20 kOhm
*   zero near 1.5 MHz keeps SNS from adding a second low pole.
XRZ    SNS     SZ      VSS   rppd w=1u l=80u
XCS    SZ      VSS     cap_cmim w=60u l=60u

* wire loads, removed once drawn
CWS    SNS     0       10f
CWE    EQ      0       10f
CWC    CLAMP   0       10f
.ends
