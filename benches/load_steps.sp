test load steps behind the bias cell
* =============================================================================
* load_steps.sp             test load current at TL = 01, 10 and 11
* =============================================================================
.include dut.sp

.param range=0
.csparam supply = {vdd}

* supply, bias current and enable
VIN    VIN     0       {vdd}
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg
REN    VIN     EN      1k

* output held at the target of the range
VHOLD  VOUT    0       {0.85 - 0.1 * range}

* test load select through kit inverters, TL = 00 to start
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}
XTL0   TL0     TLN0    VIN     0       sg13g2_inv_1
XTL1   TL1     TLN1    VIN     0       sg13g2_inv_1

* bias and test load as in maglo_open
XBIAS  IBIAS PB PC NC IWIN ITL EN VIN 0 bias
XLOAD  VOUT TL0 TL1 ITL EN VIN 0 testload

* window bias diode on IWIN
XMWB   IWIN    IWIN    0       0       sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
let off_ua = -i(vhold) * 1e6
echo "off_ua = $&off_ua"

alter vtln0 dc = 0
op
let low_ua = -i(vhold) * 1e6
echo "low_ua = $&low_ua"

alter vtln0 dc = $&supply
alter vtln1 dc = 0
op
let mid_ma = -i(vhold) * 1e3
echo "mid_ma = $&mid_ma"

alter vtln0 dc = 0
op
let high_ma = -i(vhold) * 1e3
echo "high_ma = $&high_ma"
.endc
.end
