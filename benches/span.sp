trim span of the divider
* =============================================================================
* span.sp                   output at codes 0, 3, 4 and 7, 5 mA
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, 5 mA load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / 5m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
* the supply, read from a first operating point
op
let first = v(vin)
set supply = $&first

* code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
op
let reading = v(vout)
set vout_code0 = $&reading

* code 3
alter vt0 dc = $supply
alter vt1 dc = $supply
op
let reading = v(vout)
set vout_code3 = $&reading

* code 4
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $supply
op
let reading = v(vout)
set vout_code4 = $&reading

* code 7
alter vt0 dc = $supply
alter vt1 dc = $supply
op
let reading = v(vout)
set vout_code7 = $&reading

* results, kept in variables across the four plots
let middle = ($vout_code3 + $vout_code4) / 2
let span_up_pct = ($vout_code7 / middle - 1) * 100
let span_down_pct = (1 - $vout_code0 / middle) * 100
echo "vout_code0 = $vout_code0"
echo "vout_code3 = $vout_code3"
echo "vout_code4 = $vout_code4"
echo "vout_code7 = $vout_code7"
echo "span_up_pct = $&span_up_pct"
echo "span_down_pct = $&span_down_pct"
.endc
.end
