whole circuit through retention, driven by the logic top
* =============================================================================
* retention.sp              chained, light and short retention runs
* =============================================================================
.include dut.sp
.include fixture.sp

* run 0 chained, 1 light, 2 short
.param run = 0

* -----------------------------------------------------------------------------
* Timeline
* -----------------------------------------------------------------------------
* Reset ends at 0.5 us and RET may rise 200 cycles later. The hold before
* RET falls is the measured one; ENTER must have ended before it starts.
.param t_reset = 0.5u
.param t_ret   = 20.7u
.param t_ramp  = {run == 0 ? 40u : 1}
.param t_wake  = {run == 0 ? 100u : run == 1 ? 40u : 1}
.param t_bias  = {run == 2 ? 30u : 1}
.param t_short = {run == 2 ? 40u : 1}
.param t_stop  = {run == 0 ? 190u : run == 1 ? 95u : 50u}
.csparam t_ret   = {t_ret}
.csparam t_ramp  = {t_ramp}
.csparam t_wake  = {t_wake}
.csparam t_bias  = {t_bias}
.csparam t_short = {t_short}
.csparam t_stop  = {t_stop}
.csparam run     = {run}
.csparam vdd_level = {vdd}

* -----------------------------------------------------------------------------
* Supply, loads and short
* -----------------------------------------------------------------------------
* The DUT's supply pin has its own ammeter, so the bench's kit cells and the
* IBIAS source stay out of the quiescent current.
VIN    VIN     0       {vdd}
VDUT   VIN     VIND    0

* 0.01 mA, ramped to 0.5 mA over 50 us in the chained run
ILOAD  VOUT    0       pwl(0 10u {t_ramp} 10u {t_ramp + 50u} 0.5m)

* IBIAS taken back to zero over 1 us in the short run
IBOFF  IBIAS   VIN     pwl(0 0 {t_bias} 0 {t_bias + 1u} 10u)

* output short through 1 Ohm, closed in 10 ns in the short run
VSHC   SHC     0       pwl(0 0 {t_short} 0 {t_short + 10n} 1)
SSHORT VOUT    SHM     SHC     0       shorting
VSHM   SHM     0       0
.model shorting sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

XDUT   VIND 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* 10 MHz clock, 100 ps edges through 50 Ohm, into the DUT and a kit buffer
VCLK   CLKS    0       pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
RCLK   CLKS    CLK     50
XBCLK  CLKB    CLK     VIN     0       sg13g2_buf_1

* reset, START held low, RET high from t_ret until t_wake, 1 ns edges
VRST   RSTS    0       pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
RRST   RSTS    RSTA    1k
XBRST  RSTB    RSTA    VIN     0       sg13g2_buf_1
RSTART STARTA  0       1k
XBSTRT STARTB  STARTA  VIN     0       sg13g2_buf_1
VRET   RETS    0       pwl(0 0 {t_ret} 0 {t_ret + 1n} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
RRET   RETS    RETA    1k
XBRET  RETB    RETA    VIN     0       sg13g2_buf_1

* window flags back to their own polarity after the fixture's inverters
XBUV   UVB     UVN     VIN     0       sg13g2_inv_1
XBOV   OVB     OVN     VIN     0       sg13g2_inv_1

* comparator flag through two kit inverters
XBCMP1 CMPN    CMP     VIN     0       sg13g2_inv_1
XBCMP2 CMPB    CMPN    VIN     0       sg13g2_inv_1

* -----------------------------------------------------------------------------
* Logic top in Icarus
* -----------------------------------------------------------------------------
* The thresholds of the logic bridge coincide, so it never hands Icarus an
* unknown level: an X on CLK would count as a second rising edge.
.model ctrlrtl  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/maglo_ctrl.vvp"]
.model tologic  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model toanalog dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

ALOGIC [CLKB RSTB STARTB UVB OVB RETB CMPB]
+      [d_clk d_rst_n d_start d_uv d_ov d_ret d_cmp] tologic
ACTRL  [d_clk d_rst_n d_start d_uv d_ov d_ret d_cmp]
+      [d_tl1 d_tl0 d_sdo d_done d_en d_hold d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_ack] ctrlrtl
AOUT   [d_tl1 d_tl0 d_en d_hold d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_ack]
+      [TLD1 TLD0 END HOLDD RCD7 RCD6 RCD5 RCD4 RCD3 RCD2 RCD1 RCD0 ACKD] toanalog

* test load select into the fixture's inverters
XBTL0  TLN0    TLD0    VIN     0       sg13g2_inv_1
XBTL1  TLN1    TLD1    VIN     0       sg13g2_inv_1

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
XBACK  ACK     ACKD    VIN     0       sg13g2_buf_1

.control
save v(vout) v(xdut.fb) v(en) v(hold) v(ack) v(rc0) v(rc1) v(rc2) v(rc3) v(rc4) v(rc5) v(rc6) v(rc7) vdut#branch vshm#branch

* The clock edges and bridge events set their own breakpoints. Trapezoidal
* steps took a third less time than gear over the first 1.5 us.
option method=trap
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

* waveforms of the modes for review, in the run's own folder
wrdata retention.dat v(vout) v(en) v(hold) v(ack) code
if run ne 2
  meas tran t_ack_fall when v(ack)=$&half fall=1
  meas tran t_active   when code=0.5 fall=last
else
  let ack_end = -1
  meas tran ack_end find v(ack) at=$&t_stop
end

* Each run holds 10 us in RETAIN before its load or RET moves, and the
* short run stays in RETAIN to its end.
let t_retained = run eq 0 ? t_ramp - 10u : run eq 1 ? t_wake - 10u : t_bias
let valid = 1
if (t_ack_rise lt t_ret) or (t_ack_rise gt t_retained)
  echo "Error: retention.sp: RETAIN was not reached in time in run $&run"
  let valid = 0
end
if (run ne 2) and ((t_ack_fall lt t_wake) or (t_active lt t_ack_fall) or (t_active + 20u gt t_stop))
  echo "Error: retention.sp: RET_ACK did not fall, or ACTIVE did not return 20 us before the end, in run $&run"
  let valid = 0
end
if (run eq 2) and (ack_end lt half)
  echo "Error: retention.sp: the short run left RETAIN"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Bands are in % of the target, signed. Each figure is printed only once
* its own measures have all succeeded.
let vout_pct = (v(vout) / target - 1) * 100

if valid and (run ne 2)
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

* quiescent current with IBIAS at zero, then the current into the short
* once the output capacitor has discharged into it, so that the figure is
* what the regulator supplies
if valid and (run eq 2)
  let iq = -1
  let short_peak = -1
  let iq_from = t_bias + 5u
  let iq_to   = t_short
  let short_from = t_short + 0.5u
  let short_to = t_stop
  let idut = i(vdut)
  let ishort = i(vshm)
  meas tran iq avg idut from=$&iq_from to=$&iq_to
  meas tran short_peak max ishort from=$&short_from to=$&short_to
  let iq_ua = (iq - 10u) * 1e6
  let short_ma = short_peak * 1000
  if (iq le 0) or (short_peak le 0)
    echo "Error: retention.sp: the quiescent or short current was not measured"
  else
    echo "iq_ua = $&iq_ua"
    echo "short_ma = $&short_ma"
  end
end
.endc
.end
