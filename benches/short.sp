current into a shorted output
* =============================================================================
* short.sp                  short from 10 mA, static and 1 ns edge
* =============================================================================
.include dut.sp
.include fixture.sp

* supply, 10 mA load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       85
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* short to ground through 0.1 Ohm, 1 ns edge at 5 us
VSHORT SHORTS  0       pwl(0 0 5u 0 5.001u {vdd})
SSHORT VOUT    SHORTN  SHORTS  0       shorting
VISH   SHORTN  0       0
.model shorting sw vt={vdd / 2} vh=0.05 ron=0.1 roff=1g

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV maglo

.control
tran 1n 25u
let iin = -i(vin)
meas tran vout_before avg v(vout) from=4u to=5u
meas tran ishort avg i(visH) from=20u to=25u
meas tran ripple pp i(visH) from=20u to=25u
meas tran peak_iin max iin from=5u to=25u
meas tran above_start when iin=30m rise=1 from=5u
meas tran above_end when iin=30m fall=1 from=5u
let ishort_ma = ishort * 1000
let ripple_ma = ripple * 1000
let peak_ma = peak_iin * 1000
let above_30ma_ns = (above_end - above_start) * 1e9
echo "ishort_ma = $&ishort_ma"
echo "ripple_ma = $&ripple_ma"
echo "peak_iin_ma = $&peak_ma"
echo "above_30ma_ns = $&above_30ma_ns"
.endc
.end
