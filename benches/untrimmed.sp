untrimmed output error at the reset code
* =============================================================================
* untrimmed.sp              output error at reset code, 5 mA
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / 5m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
op
let error_pct = (v(vout) / target - 1) * 100
echo "vout_v = $&v(vout)"
echo "error_pct = $&error_pct"
.endc
.end
