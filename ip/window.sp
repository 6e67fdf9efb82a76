* =============================================================================
* window.sp                 undervoltage and overvoltage comparators
* =============================================================================

* -----------------------------------------------------------------------------
* comparator, OUT high when INP is below INM
* -----------------------------------------------------------------------------
.subckt window_comparator INP INM OUT NBIAS EN VIN VSS

* tail, 2 uA copy of IB
XMT    TAIL  NBIAS VSS  VSS  sg13_lv_nmos w=2u   l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
*   wide and in weak inversion, so the tail keeps 0.35 V or more at ss_cold,
*   and 32 um2 of gate each hold the trip sigma near 1.4 mV
XM1    MIR   INM   TAIL VSS  sg13_lv_nmos w=16u  l=2u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM2    X     INP   TAIL VSS  sg13_lv_nmos w=16u  l=2u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* mirror load
XM3    MIR   MIR   VIN  VIN  sg13_lv_pmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4    X     MIR   VIN  VIN  sg13_lv_pmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
*   twice the load width at twice its current, so X balances at the MIR level
XM5    Y     X     VIN  VIN  sg13_lv_pmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6    Y     NBIAS VSS  VSS  sg13_lv_nmos w=2u   l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
*   long channels limit the crowbar current while Y slews
XM7    OUT   Y     VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8    OUT   Y     VIN  VIN  sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9    OUTB  OUT   VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10   OUTB  OUT   VIN  VIN  sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output low while EN is low
*   Y is held at VIN, since X floats once the tail is off and a Y left
*   between the rails would draw crowbar current in the inverters.
XM13   Y     EN    VIN  VIN  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis
*   Sinks about 90 nA from MIR while OUT is high, so only the release edge
*   moves and the specified trip stays put. The switch is a PMOS driven from
*   OUTB because its gate kick into MIR then aids the transition. Switches
*   at X, or at the source of the sink, kicked the wrong way and the output
*   bounced.
XM11   HYS   NBIAS VSS  VSS  sg13_lv_nmos w=0.3u l=20u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12   HYS   OUTB  MIR  VIN  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
CW1    X     VSS   2f
CW2    Y     VSS   2f
CW3    OUT   VSS   3f
CW4    OUTB  VSS   2f
CW5    MIR   VSS   2f
CW6    TAIL  VSS   2f
CW7    HYS   VSS   1f
.ends

* -----------------------------------------------------------------------------
* window
* -----------------------------------------------------------------------------
.subckt window WLO WHI VREF IB UV OV EN VIN VSS

* bias diode
XMB    IB    IB    VSS  VSS  sg13_lv_nmos w=2u   l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias decoupling
*   keeps one comparator's edge off the other's tail and sink
XCB    IB    VSS   cap_cmim w=10u l=10u

* UV high when WLO is below VREF
XLOW   WLO   VREF  UV   IB   EN   VIN  VSS  window_comparator

* OV high when WHI is above VREF
XHIGH  VREF  WHI   OV   IB   EN   VIN  VSS  window_comparator

* wire load
CW1    IB    VSS   5f
.ends
