whole circuit through retention, driven by the logic top
* =============================================================================
* retention.sp              chained and light retention runs
* =============================================================================
.include dut.sp
.include fixture.sp

* run 0 chained, 1 light
.param run = 0

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* Reset ends at 0.5 us and RET may rise 200 cycles later. The hold before
* RET falls is the measured one; ENTER must have ended before it starts.
* In the light run IBIAS is taken away in RETAIN and is back 0.5 us before
* RET falls.
.param t_reset = 0.5u
.param t_ret   = 20.7u
.param t_ramp  = {run == 0 ? 40u : 1}
.param t_wake  = {run == 0 ? 100u : 40u}
.param t_bias  = {run == 1 ? 31u : 1}
.param t_back  = {run == 1 ? 38.5u : 2}
.param t_stop  = {run == 0 ? 190u : 95u}
.csparam t_ret   = {t_ret}
.csparam t_ramp  = {t_ramp}
.csparam t_wake  = {t_wake}
.csparam t_bias  = {t_bias}
.csparam t_back  = {t_back}
.csparam t_stop  = {t_stop}
.csparam run     = {run}
.csparam vdd_level = {vdd}

* -----------------------------------------------------------------------------
* Supply and load
* -----------------------------------------------------------------------------
* The DUT's supply pin has its own ammeter, so the bench's kit cells and the
* IBIAS source stay out of the quiescent current.
VIN    VIN     0       {vdd}
VDUT   VIN     VIND    0

* 0.01 mA, ramped to 0.5 mA over 50 us in the chained run
ILOAD  VOUT    0       pwl(0 10u {t_ramp} 10u {t_ramp + 50u} 0.5m)

* IBIAS cancelled over 1 us in the light run
IBOFF  IBIAS   VIN     pwl(0 0 {t_bias} 0 {t_bias + 1u} 10u {t_back} 10u {t_back + 1u} 0)

XDUT   VIND 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* 10 MHz clock, 100 ps edges through 50 Ohm, into the logic
VCLK   CLKS    0       pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
RCLK   CLKS    SYSCLK  50

* reset, START held low, RET high from t_ret until t_wake, 1 ns edges
VRST   RSTS    0       pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
RRST   RSTS    RSTA    1k
RSTART STARTA  0       1k
VRET   RETS    0       pwl(0 0 {t_ret} 0 {t_ret + 1n} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
RRET   RETS    RETA    1k

* comparator flag into a kit inverter
XBCMP  CMPN    CMP     VIN     0       sg13g2_inv_1

* -----------------------------------------------------------------------------
* Logic top in Icarus
* -----------------------------------------------------------------------------
* The thresholds of the logic bridge coincide, so it never hands Icarus an
* unknown level: an X on CLK would count as a second rising edge. The
* window flags and CMP come back to their own polarity, and TL goes to the
* fixture's inverters, through digital inverters, which keep kit cells that
* never switch in these runs out of the matrix.
.model ctrlrtl  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/maglo_ctrl.vvp"]
.model tologic  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model toanalog dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.include powerup.sp
.model flip     d_inverter  rise_delay=10p fall_delay=10p

ALOGIC [SYSCLK RSTA STARTA UVN OVN RETA CMPN]
+      [d_clk d_rst_n d_start d_uvn d_ovn d_ret d_cmpn] tologic
AUV    d_uvn   d_uv    flip
AOV    d_ovn   d_ov    flip
ACMP   d_cmpn  d_cmp   flip
ACTRL  [d_clk d_rst_n d_start d_uv d_ov d_ret d_cmp]
+      [d_tl1 d_tl0 d_sdo d_done d_en d_hold d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_ack d_cmp_clk] ctrlrtl
ATL1   d_tl1   d_tln1  flip
ATL0   d_tl0   d_tln0  flip
AOUT   [d_tln1 d_tln0 d_enp d_hold d_rc7p d_rc6p d_rc5p d_rc4p d_rc3p d_rc2p d_rc1p d_rc0p d_ack d_clkp]
+      [TLN1 TLN0 END HOLDD RCD7 RCD6 RCD5 RCD4 RCD3 RCD2 RCD1 RCD0 ACK CLKD] toanalog

* mode lines and code into the DUT
*   RC7 and RC6 carry 128 and 64 units, about 1 and 0.5 pF of gate
XBEN   EN      END     VIN     0       sg13g2_buf_1
XBHOLD HOLD    HOLDD   VIN     0       sg13g2_buf_1
XBRC0  RC0     RCD0    VIN     0       sg13g2_buf_1
XBRC1  RC1     RCD1    VIN     0       sg13g2_buf_1
XBRC2  RC2     RCD2    VIN     0       sg13g2_buf_1
XBRC3  RC3     RCD3    VIN     0       sg13g2_buf_1
XBRC4  RC4     RCD4    VIN     0       sg13g2_buf_1
XBRC5  RC5     RCD5    VIN     0       sg13g2_buf_1
XBRC6  RC6     RCD6    VIN     0       sg13g2_buf_2
XBRC7  RC7     RCD7    VIN     0       sg13g2_buf_4

* comparator clock, held high outside ENTER, RETAIN and WAKE, through
* 50 Ohm as the bench's clock: from a kit buffer the system bench's
* operating point failed at ss_cold
RCCLK  CLKD    CLK     50

.control
save v(vout) v(xdut.fb) v(ack) v(rc0) v(rc1) v(rc2) v(rc3) v(rc4) v(rc5) v(rc6) v(rc7) vdut#branch

* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is
* present, and xtrtol gives back 7. Some runs stop with 'timestep too small'
* 23 to 31 ns after a comparator decision at every tolerance tried (1e-3,
* 5e-4 and 1e-4), so these runs are kept outside CI.
set xtrtol=7
option method=gear reltol=1e-4
tran 20n $&t_stop

* -----------------------------------------------------------------------------
* Mode edges
* -----------------------------------------------------------------------------
* RET_ACK rises as RETAIN begins and falls as WAKE begins. ACTIVE is back
* once the code, read from the RC lines, has returned to zero after RET
* fell. A measure that fails keeps the -1 set here.
let half = vdd_level / 2
let code = 0
let weight = 1
foreach line rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7
  let code = code + weight * (v($line) lt half)
  let weight = weight * 2
end

let t_ack_rise = -1
let t_ack_fall = -1
let t_active   = -1
meas tran t_ack_rise when v(ack)=$&half rise=1
meas tran t_ack_fall when v(ack)=$&half fall=1
meas tran t_active   when code=0.5 fall=last

* waveforms of the modes for review, in the run's own folder
wrdata retention.dat v(vout) v(ack) code

* Each run holds 10 us in RETAIN before its load or RET moves.
let t_retained = run eq 0 ? t_ramp - 10u : t_wake - 10u
let valid = 1
if (t_ack_rise lt t_ret) or (t_ack_rise gt t_retained)
  echo "Error: retention.sp: RETAIN was not reached in time in run $&run"
  let valid = 0
end
if (t_ack_fall lt t_wake) or (t_active lt t_ack_fall) or (t_active + 20u gt t_stop)
  echo "Error: retention.sp: RET_ACK did not fall, or ACTIVE did not return 20 us before the end, in run $&run"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Bands are in % of the target, signed. Each figure is printed only once
* its own measures have all succeeded.
let vout_pct = (v(vout) / target - 1) * 100

if valid
  let enter_low_pct  = 1000
  let enter_high_pct = -1000
  let leave_low_pct  = 1000
  let leave_high_pct = -1000
  let hold_low_pct   = 1000
  let hold_high_pct  = -1000
  let after_pct      = 1000
  let t_after        = t_active + 20u
  let t_hold         = t_wake - 10u
  meas tran enter_low_pct  min vout_pct from=$&t_ret to=$&t_ack_rise
  meas tran enter_high_pct max vout_pct from=$&t_ret to=$&t_ack_rise
  meas tran leave_low_pct  min vout_pct from=$&t_wake to=$&t_active
  meas tran leave_high_pct max vout_pct from=$&t_wake to=$&t_active
  meas tran hold_low_pct   min vout_pct from=$&t_hold to=$&t_wake
  meas tran hold_high_pct  max vout_pct from=$&t_hold to=$&t_wake
  meas tran after_pct      find vout_pct at=$&t_after
  let ripple_mv = (hold_high_pct - hold_low_pct) / 100 * target * 1000
  let fb_low  = 1000
  let fb_high = -1000
  meas tran fb_low  min v(xdut.fb) from=10u to=20u
  meas tran fb_high max v(xdut.fb) from=10u to=20u
  let fb_ripple_mv = (fb_high - fb_low) * 1000
  let after_pct = abs(after_pct)
  if (enter_low_pct gt 100) or (enter_high_pct lt -100) or (leave_low_pct gt 100) or (leave_high_pct lt -100) or (hold_low_pct gt 100) or (hold_high_pct lt -100) or (after_pct gt 100) or (fb_low gt 100) or (fb_high lt -100)
    echo "Error: retention.sp: a band of run $&run was not measured"
    let valid = 0
  end
  if valid
    echo "enter_low_pct = $&enter_low_pct"
    echo "enter_high_pct = $&enter_high_pct"
    echo "hold_low_pct = $&hold_low_pct"
    echo "hold_high_pct = $&hold_high_pct"
    echo "ripple_mv = $&ripple_mv"
    echo "leave_low_pct = $&leave_low_pct"
    echo "leave_high_pct = $&leave_high_pct"
    echo "after_pct = $&after_pct"
    echo "fb_ripple_mv = $&fb_ripple_mv"
  end
end

* lowest output while the load ramps, chained run
if valid and (run eq 0)
  let ramp_low_pct = 1000
  let t_ramp_end = t_ramp + 50u
  meas tran ramp_low_pct min vout_pct from=$&t_ramp to=$&t_ramp_end
  if ramp_low_pct gt 100
    echo "Error: retention.sp: the ramp was not measured"
  else
    echo "ramp_low_pct = $&ramp_low_pct"
  end
end

* quiescent current with IBIAS taken away, light run, read from 2 us after
* IBIAS has gone until it returns
if valid and (run eq 1)
  let iq = -1
  let iq_from = t_bias + 3u
  let iq_to   = t_back
  let idut = i(vdut)
  meas tran iq avg idut from=$&iq_from to=$&iq_to
  let iq_ua = (iq - 10u) * 1e6
  if iq le 0
    echo "Error: retention.sp: the quiescent current was not measured"
  else
    echo "iq_ua = $&iq_ua"
  end
end
.endc
.end
