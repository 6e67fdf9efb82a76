output range moved 0 to 1 and back at 1 mA
* =============================================================================
* range_step.sp             RANGE 0 to 1 and back, settling and current
* =============================================================================
.include dut.sp
.include active.sp
.param code=4 iload=1m

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* RANGE rises at 5 us and falls 30 us later, and the run ends 30 us after
* that, so a move that takes the 20 us of the settling rows still shows
* 10 us of settled output. With no load at all the 85 kOhm string takes the
* 100 pF down by 0.1 V in about 1 us, so the same holds serve every load.
.param edge_up   = 5u
.param edge_down = 35u
.param stop      = 65u
.csparam stop   = {stop}
.csparam supply = {vdd}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
* supply, reference and bias current
VIN    VIN     0       {vdd}
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
IBIAS  VIN     IBIAS   10u
RBIAS  VIN     IBIAS   10meg

* trim code, static through 1 kOhm
VT0    TRIMS0  0       {vdd * (code - 2 * floor(code / 2))}
VT1    TRIMS1  0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2    TRIMS2  0       {vdd * floor(code / 4)}
RT0    TRIMS0  TRIM0   1k
RT1    TRIMS1  TRIM1   1k
RT2    TRIMS2  TRIM2   1k

* RANGE through 1 kOhm and a kit buffer, 10 ns edges
VRNG   RANGES  0       pwl(0 0 {edge_up} 0 {edge_up + 10n} {vdd} {edge_down} {vdd} {edge_down + 10n} 0)
RRNG   RANGES  RANGEA  1k
XBRNG  RANGE   RANGEA  VIN     0       sg13g2_buf_1

* load current, test load off, flags into kit inverters
*   A current sink keeps the load at 1 mA in both ranges, where a resistor
*   sized at 0.85 V would carry 12 % less at 0.75 V.
ILOAD  VOUT    0       {iload}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}
XTL0   TL0     TLN0    VIN     0       sg13g2_inv_1
XTL1   TL1     TLN1    VIN     0       sg13g2_inv_1
XLUV   UVN     UV      VIN     0       sg13g2_inv_1
XLOV   OVN     OV      VIN     0       sg13g2_inv_1

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
save vout range vin#branch
tran 5n $&stop

* -----------------------------------------------------------------------------
* RANGE edges
* -----------------------------------------------------------------------------
* A measure that fails keeps the -1 set here.
let half   = supply / 2
let t_up   = -1
let t_down = -1
meas tran t_up   when v(range)=$&half rise=1
meas tran t_down when v(range)=$&half fall=1
let valid = 1
if (t_up le 0) or (t_down le t_up)
  echo "Error: range_step.sp: a RANGE edge is missing"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Settling into 1.5 % of the new target
* -----------------------------------------------------------------------------
* off is the distance beyond the band, negative inside it. The final entry
* lies between the last sample outside the band before the next move and
* the sample after it, and is interpolated there from the vectors. A measure
* started at that sample missed the crossing just after it. The output must
* then stay inside for 10 us or more, else no figure is printed.
let target_fall = 0.75
let target_rise = 0.85
let move_fall   = (time gt t_up) and (time lt t_down)
let move_rise   = time gt t_down
let off_fall    = abs(v(vout) - target_fall) - 0.015 * target_fall
let off_rise    = abs(v(vout) - target_rise) - 0.015 * target_rise

let last_fall = vecmax(move_fall * (off_fall gt 0) * time)
let last_rise = vecmax(move_rise * (off_rise gt 0) * time)
if (last_fall le t_up) or (last_fall gt t_down - 10u) or (last_rise le t_down) or (last_rise gt vecmax(time) - 10u)
  echo "Error: range_step.sp: the output did not settle within its band before the next move"
  let valid = 0
end

let next_fall = vecmin(time + (time le last_fall))
let next_rise = vecmin(time + (time le last_rise))
let off_last_fall = vecmax((time eq last_fall) * off_fall)
let off_last_rise = vecmax((time eq last_rise) * off_rise)
let off_next_fall = vecmin((time eq next_fall) * off_fall)
let off_next_rise = vecmin((time eq next_rise) * off_rise)
let entry_fall = last_fall + (next_fall - last_fall) * off_last_fall / (off_last_fall - off_next_fall)
let entry_rise = last_rise + (next_rise - last_rise) * off_last_rise / (off_last_rise - off_next_rise)

* -----------------------------------------------------------------------------
* Excursion after the first entry
* -----------------------------------------------------------------------------
* Samples outside both moves count as zero, so the worst is never negative.
let first_fall = vecmin(time + not (move_fall and (off_fall le 0)))
let first_rise = vecmin(time + not (move_rise and (off_rise le 0)))
let after_fall = move_fall and (time ge first_fall)
let after_rise = move_rise and (time ge first_rise)
let beyond = max(vecmax(after_fall * off_fall), vecmax(after_rise * off_rise))

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let settle_fall_us = (entry_fall - t_up) * 1e6
let settle_rise_us = (entry_rise - t_down) * 1e6
let excursion_mv   = abs(beyond) * 1000
let peak_iin_ma    = vecmax(-i(vin)) * 1000
if valid
  echo "settle_fall_us = $&settle_fall_us"
  echo "settle_rise_us = $&settle_rise_us"
  echo "excursion_mv = $&excursion_mv"
  echo "peak_iin_ma = $&peak_iin_ma"
end
.endc
.end
