current into a shorted output
* =============================================================================
* short.sp                  short from 10 mA, static and 1 ns edge
* =============================================================================
.include dut.sp
.include fixture.sp
.include active.sp

* edge=0 leaves out the 1 ns short, and reads the static current alone
.param edge=1
.csparam edge = {edge}

* supply, 10 mA load and test load off
VIN    VIN     0       {vdd}
RLOAD  VOUT    0       {target / 10m}
VTLN0  TLN0    0       {vdd}
VTLN1  TLN1    0       {vdd}

* short to ground, 0 to 10 S over 1 ns from 2 us
*   A switch element closes at one instant, so VOUT would fall with the
*   0.1 Ohm and 100 pF time constant of 10 ps. The conductance ramp gives
*   the short a real edge. Without the edge the short is closed from the start.
BSHORT VOUT    SHORTN  i = v(vout, shortn) * 10 * ({edge} ? min(max((time - 2u) / 1n, 0), 1) : 1)
VISH   SHORTN  0       0

* time step of 20 ps for the 200 ns after the short
*   A free step grows to 1 ns there and misreads the peak, so this unloaded
*   source puts a breakpoint every 20 ps.
VTICK  TICK    0       pulse(0 1m 2u 20p 20p 0 40p 5000)
RTICK  TICK    0       1meg

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

.control
save v(vout) i(visH) i(vin)
if edge = 0
  op
  let ishort_ma = i(visH) * 1000
  echo "ishort_ma = $&ishort_ma"
else
  tran 1n 17u
  let iin = -i(vin)
  meas tran vout_before avg v(vout) from=1u to=2u
  meas tran ishort avg i(visH) from=12u to=17u
  meas tran ripple pp i(visH) from=12u to=17u
  meas tran peak_iin max iin from=2u to=17u
  let above = iin gt 30m
  meas tran above_s integ above from=2u to=17u
  let vout_high = vout_before * 0.9
  let vout_low = vout_before * 0.1
  meas tran fall_start when v(vout)=vout_high fall=1 from=2u
  meas tran fall_end when v(vout)=vout_low fall=1 from=2u
  let ishort_ma = ishort * 1000
  let ripple_ma = ripple * 1000
  let peak_ma = peak_iin * 1000
  let above_30ma_ns = above_s * 1e9
  let fall_ns = (fall_end - fall_start) * 1e9
  echo "ishort_ma = $&ishort_ma"
  echo "ripple_ma = $&ripple_ma"
  echo "peak_iin_ma = $&peak_ma"
  echo "above_30ma_ns = $&above_30ma_ns"
  echo "fall_ns = $&fall_ns"
end
.endc
.end
