output at the reset code, 5 mA and no load
* =============================================================================
* no_load.sp                output at 5 mA and with the divider alone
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
op

* the divider alone, from the 5 mA solution
alter rload = 1e12
op
let vout_5ma_v = op1.v(vout)
let vout_0ma_v = op2.v(vout)
let error_pct = 100 * abs(vout_0ma_v / vout_5ma_v - 1)
echo "vout_5ma_v = $&vout_5ma_v"
echo "vout_0ma_v = $&vout_0ma_v"
echo "error_pct = $&error_pct"
.endc
.end
