quiescent current at 0.1 mA
* =============================================================================
* iq.sp                     input current less load, test load off
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, 0.1 mA load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / 0.1m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
save v(vout) vin#branch

* nothing moves in this run, so a 100 ns step is enough
tran 100n 40u
let iin = -i(vin)
let iload = v(vout) / (target / 0.1m)
meas tran input_a avg iin from=30u to=40u
meas tran load_a avg iload from=30u to=40u
let iq_ua = (input_a - load_a) * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
