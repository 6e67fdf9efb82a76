* =============================================================================
* ret_comparator.sp         clocked comparator of the retention loop
* =============================================================================
* FB and VREF are sampled onto hold capacitors while CLK is high and compared
* after CLK falls. The hold keeps the latch's kick off FB and VREF, which
* see 15 kOhm and 2 kOhm and would otherwise recover at different rates.
.subckt ret_comparator FB VREF CLK CMP VIN VSS

* -----------------------------------------------------------------------------
* Clock phases
* -----------------------------------------------------------------------------
* SB low samples, B lifts the offset capacitor, E evaluates. After CLK falls
* the sample opens first, then B rises, then E. After CLK rises E and B fall
* and the sample closes two slow inverters later, once the latch reset has
* handed the input pair's channel charge back to the hold capacitors.

* delay chain, N1 and N2 slow
XI1N   N1    CLK   VSS   VSS   sg13_lv_nmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P   N1    CLK   VIN   VIN   sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N   N2    N1    VSS   VSS   sg13_lv_nmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P   N2    N1    VIN   VIN   sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3N   N3    N2    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P   N3    N2    VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4N   N4    N3    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4P   N4    N3    VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SB = NAND(CLK, N2)
XS1P   SB    CLK   VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2P   SB    N2    VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1N   SB    CLK   SN    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2N   SN    N2    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* B = NOR(CLK, N2)
XB1N   B     CLK   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2N   B     N2    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB1P   BP    CLK   VIN   VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB2P   B     N2    BP    VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* E = NOR(CLK, N4)
XE1N   E     CLK   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XE2N   E     N4    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XE1P   EP    CLK   VIN   VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XE2P   E     N4    EP    VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* -----------------------------------------------------------------------------
* Sample and hold
* -----------------------------------------------------------------------------
* PMOS switches, because an NMOS has 0.44 V of drive at 0.7 V and ss_cold.
* 0.34 pF behind 15 kOhm settles to about 2 % in the 45 ns of the sample.
XSWF   FBH   SB    FB    VIN   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWR   REFH  SB    VREF  VIN   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCHF   FBH   VSS   cap_cmim w=15u l=15u
XCHR   REFH  VSS   cap_cmim w=15u l=15u

* designed offset
*   B steps VIN onto XCX after the sample opens, which lifts REFH by VIN
*   times the capacitor ratio, 10.5 mV at 1.2 V. A ratio of
*   capacitors does not move with temperature, as a device or current ratio
*   in the latch would (kT/q, or the overdrive). The threshold follows VIN
*   instead, 10.2 mV at 1.14 V and 11.1 mV at 1.32 V. The copy on FBH
*   balances the hold capacitors.
XCX    REFH  B     cap_cmim w=1.67u l=1.67u
XCXD   FBH   VSS   cap_cmim w=1.67u l=1.67u

* -----------------------------------------------------------------------------
* StrongARM latch, evaluates while E is high
* -----------------------------------------------------------------------------
* tail
*   0.3 um by 4 um holds the pair near weak inversion, which keeps its
*   channel charge and so the supply charge small; a 0.15 um tail leaves
*   the latch short of a full swing at 105 C
XMT    X     E     VSS   VSS   sg13_lv_nmos w=0.3u  l=4u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair
*   120 um2 each for a threshold sigma near 0.6 mV (6.4 mV um for the pair);
*   L = 5 um keeps the channel's transit time near 3 ns
XM1    P     FBH   X     VSS   sg13_lv_nmos w=24u   l=5u    ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2    Q     REFH  X     VSS   sg13_lv_nmos w=24u   l=5u    ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* cross-coupled pairs
*   Long enough that their mismatch adds little to the pair's, since the
*   PMOS pair regenerates before the input has built much gain: at 1 um by
*   0.5 um, 10 mV on one PMOS moved the threshold by 1.6 mV.
XM3    ON    OP    P     VSS   sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4    OP    ON    Q     VSS   sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5    ON    OP    VIN   VIN   sg13_lv_pmos w=1.5u  l=1.5u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM6    OP    ON    VIN   VIN   sg13_lv_pmos w=1.5u  l=1.5u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset
*   X goes back to VIN, so the pair turns off at once and returns its charge
*   to the hold capacitors before the sample closes
XR1    ON    E     VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2    OP    E     VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR3    P     E     VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR4    Q     E     VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR5    X     E     VIN   VIN   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Set-reset latch and output
* -----------------------------------------------------------------------------
* latch output buffers
*   Equal inverters, because latch gates on OP and ON loaded them by the
*   latch's state and gave the threshold 1.1 mV of hysteresis. Long
*   channels limit the crowbar while the losing output dips.
XKPN   SET   OP    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKPP   SET   OP    VIN   VIN   sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKNN   CLR   ON    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKNP   CLR   ON    VIN   VIN   sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR latch, LQ high once the VREF side wins (FB below the threshold); it
* holds while E resets both latch outputs high
XA1    LQ    CLR   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA2    LQ    LQB   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA3    AP    CLR   VIN   VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XA4    LQ    LQB   AP    VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL1    LQB   SET   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2    LQB   LQ    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL3    LP    SET   VIN   VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL4    LQB   LQ    LP    VIN   sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverter and its copy, so both latch nodes carry the same load
XON    CMP   LQB   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP    CMP   LQB   VIN   VIN   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN    LQD   LQ    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP    LQD   LQ    VIN   VIN   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
CW1    FBH   VSS   3f
CW2    REFH  VSS   3f
CW3    P     VSS   2f
CW4    Q     VSS   2f
CW5    X     VSS   3f
CW6    ON    VSS   2f
CW7    OP    VSS   2f
CW8    E     VSS   3f
CW9    SB    VSS   2f
CW10   B     VSS   1f
CW11   CMP   VSS   2f
.ends
