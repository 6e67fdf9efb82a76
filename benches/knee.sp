limit knee, load current at 1 % droop
* =============================================================================
* knee.sp                   load ramped into the limit, 1 % droop point
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply and test load off
VIN    VIN     0       {vdd}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* load held at 5 mA, then ramped to 30 mA at 0.125 mA/us
*   The ramp is 100 times slower than the loop, so each point is settled.
ILOAD  VOUT    0       pwl(0 5m 10u 5m 210u 30m)

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
tran 50n 210u
meas tran vout_5ma avg v(vout) from=8u to=10u
let droop_v = vout_5ma * 0.99
meas tran knee_s when v(vout)=droop_v fall=1 from=10u
meas tran vout_20ma find v(vout) at=130u
let knee_ma = (5m + (knee_s - 10u) * 25m / 200u) * 1000
let sag_20ma_pct = (1 - vout_20ma / vout_5ma) * 100
echo "knee_ma = $&knee_ma"
echo "sag_20ma_pct = $&sag_20ma_pct"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
let load_ma = (5m + (time - 10u) * 25m / 200u) * 1000
wrdata knee.dat load_ma v(vout)
.endc
.end
