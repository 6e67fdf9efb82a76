current-limit loop phase margin, output shorted
* =============================================================================
* limit.sp                  current-limit loop gain, probe at CLAMP
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, shorted output and test load off
VIN    VIN     0       {vdd}
RSHORT VOUT    0       0.1
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* loop broken at CLAMP, comparator side drives
XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP
+      FB FB PROBE_DRIVE PROBE_SENSE EQ EQ SERVO SERVO maglo_open

.include stability.sp
.end
