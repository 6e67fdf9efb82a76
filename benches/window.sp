window comparator trip points
* =============================================================================
* window.sp                 UV and OV trips, VOUT forced and swept
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* supply and test load off
VIN    VIN     0       {vdd}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* VOUT forced through 0.1 Ohm, from 25 mV below the low trip to 25 mV above
* the high trip and back at 1 mV/us
*   Below its set point the regulator sources its limit current, about
*   22 mA, into the force. Through 1 Ohm that held VOUT 20 mV above the
*   ramp, so the falling sweep never reached a low trip.
.param sweep_low  = {trip_low - 25m}
.param sweep_high = {trip_high + 25m}
.param sweep_time = {(sweep_high - sweep_low) / 1k}
VFORCE FORCE   0       pwl(0 {sweep_low} 10u {sweep_low} {10u + sweep_time} {sweep_high} {10u + 2 * sweep_time} {sweep_low})
RFORCE FORCE   VOUT    0.1

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

* The comparators regenerate at the hysteresis edges, where gear integration
* stopped one mismatch sample in thirty with 'timestep too small' at VREF.
.option method=trap

.save v(vout) v(uv) v(ov)
.tran 20n 210u
.meas tran trip_high_v find v(vout) when v(ov)={vdd / 2} rise=1
.meas tran trip_low_v find v(vout) when v(uv)={vdd / 2} rise=1 td={10u + sweep_time}
.end
