retention comparator threshold, kick and supply charge
* =============================================================================
* comparator.sp             ret_comparator threshold on a slow FB ramp
* =============================================================================
.include sg13g2_stdcell.spice
.include ../ip/ret_comparator.sp

* ramp about the designed threshold, 0.1 mV a clock period each way
.param centre = 10.5m
.param span   = 7m
.param vlow   = {0.7 + centre - span}
.param vhigh  = {0.7 + centre + span}

* supply and 10 MHz clock, 100 ps edges through 50 Ohm
VIN    VIN     0       {vdd}
VCLK   CLKS    0       pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
RCLK   CLKS    CLK     50

* VREF behind 2 kOhm, FB behind the divider's 15 kOhm
*   Each net carries its other gates: the ea and window inputs on VREF, the
*   ea input and the trim switches on FB.
VREFS  VREFS   0       0.7
RREF   VREFS   VREF    2k
CREF   VREF    0       0.5p
VFBS   FBS     0       pwl(0 {vlow} 1u {vlow} 15u {vhigh} 29u {vlow})
RFB    FBS     FB      15k
CFB    FB      0       0.3p

XCMP   FB      VREF    CLK     CMP     VIN     0       ret_comparator
XLOAD  CMPN    CMP     VIN     0       sg13g2_inv_1

.control
save v(vin) v(fbs) v(fb) v(vref) v(cmp) vin#branch

* The clock edges set their own breakpoints; 0.5 ns elsewhere resolves the
* latch and the kick.
tran 0.5n 29u

* -----------------------------------------------------------------------------
* Trips
* -----------------------------------------------------------------------------
* CMP falls once FB passes the threshold on the way up and rises on the way
* down. The sample that made each trip was taken at the last falling CLK
* edge before it, at a multiple of 100 ns. A measure that fails keeps the
* -1 set here.
let vin_level = -1
meas tran vin_level find v(vin) at=1u
let half     = vin_level / 2
let cmp_lo   = -1
let cmp_hi   = -1
let t_up     = -1
let t_down   = -1
meas tran cmp_lo find v(cmp) at=1u
meas tran cmp_hi find v(cmp) at=15u
meas tran t_up   when v(cmp)=$&half fall=1 td=1.2u
meas tran t_down when v(cmp)=$&half rise=1 td=15.2u

let valid = 1
if (vin_level lt 0) or (cmp_lo lt 0.8 * vin_level) or (cmp_hi lt 0) or (cmp_hi gt 0.2 * vin_level)
  echo "Error: comparator.sp: CMP is not high below the ramp and low above it"
  let valid = 0
end
if (t_up lt 1.2u) or (t_up gt 15u) or (t_down lt 15.2u) or (t_down gt 29u)
  echo "Error: comparator.sp: a trip of the ramp is missing"
  let valid = 0
end

let edge_up   = floor(t_up / 100n) * 100n
let edge_down = floor(t_down / 100n) * 100n
let fb_up     = -1
let fb_down   = -1
meas tran fb_up   find v(fbs) at=$&edge_up
meas tran fb_down find v(fbs) at=$&edge_down
if (fb_up lt 0) or (fb_down lt 0)
  echo "Error: comparator.sp: FB was not read at a trip"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Kick and supply charge
* -----------------------------------------------------------------------------
* Read over ten periods of the rising ramp, well below the trip.
let kick     = v(fb) - v(fbs)
let kick_ref = v(vref) - 0.7
let iin      = -i(vin)
let fb_kick_low   = 1
let fb_kick_high  = -1
let ref_kick_low  = 1
let ref_kick_high = -1
let supply        = -1
meas tran fb_kick_low   min kick     from=2u to=3u
meas tran fb_kick_high  max kick     from=2u to=3u
meas tran ref_kick_low  min kick_ref from=2u to=3u
meas tran ref_kick_high max kick_ref from=2u to=3u
meas tran supply        avg iin      from=2u to=28u
if (fb_kick_low gt 0) or (fb_kick_high lt 0) or (ref_kick_low gt 0) or (ref_kick_high lt 0) or (supply le 0)
  echo "Error: comparator.sp: the kick or the supply current was not measured"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let threshold_mv  = ((fb_up + fb_down) / 2 - 0.7) * 1000
let hysteresis_mv = (fb_up - fb_down) * 1000
let fb_kick_mv    = max(abs(fb_kick_low), abs(fb_kick_high)) * 1000
let ref_kick_mv   = max(abs(ref_kick_low), abs(ref_kick_high)) * 1000
let supply_ua     = supply * 1e6
if valid
  echo "threshold_mv = $&threshold_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "fb_kick_mv = $&fb_kick_mv"
  echo "ref_kick_mv = $&ref_kick_mv"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
