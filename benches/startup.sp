start-up into a 10 mA load
* =============================================================================
* startup.sp                VIN ramp 0 to 1.2 V in 10 us, 10 mA load
* =============================================================================
.include dut.sp
.include active.sp
.param code=4 range=0
.param target = {0.85 - 0.1 * range}
.csparam target = {target}

* supply ramp
VIN    VIN     0       pwl(0 0 10u {vdd})

* reference and bias current follow VIN, full value at 1.0 V
BREF   VREFS   0       v = 0.7 * min(v(vin) / 1.0, 1)
RREF   VREFS   VREF    2k
BBIAS  VIN     IBIAS   i = 10u * min(v(vin) / 1.0, 1)
RBIAS  VIN     IBIAS   10meg

* reset code through 1 kOhm, its top bit on VIN
RT0    TRIM0   0       1k
RT1    TRIM1   0       1k
RT2    TRIM2   VIN     1k

* output range through 1 kOhm, on VIN for range 1
BRNG   RANGES  0       v = {range} * v(vin)
RRNG   RANGES  RANGE   1k

* load, test load held off, flags into kit inverters
RLOAD  VOUT    0       {target / 10m}
XTL0   TL0     VIN     VIN     0       sg13g2_inv_1
XTL1   TL1     VIN     VIN     0       sg13g2_inv_1
XLUV   UVN     UV      VIN     0       sg13g2_inv_1
XLOV   OVN     OV      VIN     0       sg13g2_inv_1

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
save v(vin) v(vout) vin#branch
tran 5n 30u uic
let iin = -i(vin)
meas tran peak_iin max iin from=0 to=30u
meas tran vout_20us find v(vout) at=20u
meas tran vout_30us find v(vout) at=30u
let peak_iin_ma = peak_iin * 1000
let error_20us_pct = abs(vout_20us / target - 1) * 100
echo "peak_iin_ma = $&peak_iin_ma"
echo "error_20us_pct = $&error_20us_pct"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) iin
.endc
.end
