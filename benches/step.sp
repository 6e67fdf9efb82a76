load step undershoot
* =============================================================================
* step.sp                   0.1 to 10 mA load step, 1 us edges
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply, 0.1 mA load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / 0.1m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* 9.9 mA step at 10 us, 1 us edges
ISTEP  VOUT    0       pwl(0 0 10u 0 11u 9.9m 30u 9.9m 31u 0)

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

* Trapezoidal steps: with signoff's gear steps the run at ff_hot, range 1
* stopped at 30.3 us with 'timestep too small' as OV tripped on the release
* overshoot (design notes, failure 3.24).
.option method=trap

.control
save v(vout)
tran 5n 40u
meas tran vout_light avg v(vout) from=8u to=10u
meas tran vout_low min v(vout) from=10u to=30u
meas tran vout_heavy avg v(vout) from=28u to=30u
meas tran vout_high max v(vout) from=30u to=40u
let undershoot_mv = (vout_light - vout_low) * 1000
let overshoot_mv = (vout_high - vout_heavy) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout)
.endc
.end
