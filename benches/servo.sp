ea standing current servo phase margin
* =============================================================================
* servo.sp                  ea servo loop gain, probe at SERVO
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp
.param iload=1m

* supply, load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / iload}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* servo broken between its amplifier and the servo sources' gates
XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+      FB FB CLAMP CLAMP EQ EQ PROBE_DRIVE PROBE_SENSE maglo_open

.include stability.sp
.end
