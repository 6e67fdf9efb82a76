whole circuit through the test-load steps
* =============================================================================
* system.sp                 test load 0.1, 5 and 10 mA, 12.8 us each
* =============================================================================
.include dut.sp
.include fixture.sp

* supply and 0.1 uA keeper load
VIN    VIN     0       {vdd}
RKEEP  VOUT    0       8.5meg

* test load code 01 at 5 us, 10 at 17.8 us, 11 at 30.6 us, 00 at 43.4 us,
* into kit inverters with 100 ps edges
VTLN0  TLN0    0       pwl(0 {vdd} 5u {vdd} 5.0001u 0 17.8u 0 17.8001u {vdd}
+                          30.6u {vdd} 30.6001u 0 43.4u 0 43.4001u {vdd})
VTLN1  TLN1    0       pwl(0 {vdd} 17.8u {vdd} 17.8001u 0 43.4u 0 43.4001u {vdd})

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV maglo

.control
tran 5n 50u
meas tran vout_idle find v(vout) at=4.9u
meas tran vout_step1 find v(vout) at=17.7u
meas tran vout_step2 find v(vout) at=30.5u
meas tran vout_step3 find v(vout) at=43.3u
meas tran vout_min min v(vout) from=5u to=43.4u
meas tran uv_step1 find v(uv) at=17.7u
meas tran uv_step2 find v(uv) at=30.5u
meas tran uv_step3 find v(uv) at=43.3u
meas tran ov_step1 find v(ov) at=17.7u
meas tran ov_step2 find v(ov) at=30.5u
meas tran ov_step3 find v(ov) at=43.3u
let error1 = abs(vout_step1 / 0.85 - 1) * 100
let error2 = abs(vout_step2 / 0.85 - 1) * 100
let error3 = abs(vout_step3 / 0.85 - 1) * 100
let error_pct = max(max(error1, error2), error3)
let dip_mv = (vout_idle - vout_min) * 1000
echo "error_pct = $&error_pct"
echo "dip_mv = $&dip_mv"
.endc
.end
