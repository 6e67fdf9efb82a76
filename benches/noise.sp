output noise at 5 mA
* =============================================================================
* noise.sp                  output noise from 10 Hz to 10 MHz, .noise
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, 5 mA load and test load off
VIN    VIN     0       {vdd} ac 1
RLOAD  VOUT    0       {target / 5m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
noise v(vout) VIN dec 20 10 10meg
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
