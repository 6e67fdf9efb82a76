whole circuit through the test sequence of the sequencer
* =============================================================================
* system.sp                 test sequence run by the logic top
* =============================================================================
.include dut.sp
.include fixture.sp

* supply and 0.1 uA keeper load
VIN    VIN     0       {vdd}
RKEEP  VOUT    0       {target / 0.1u}

XDUT   VIN 0 VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TL0 TL1 UV OV RANGE
+      CLK EN HOLD RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 CMP maglo

* -----------------------------------------------------------------------------
* Logic inputs
* -----------------------------------------------------------------------------
* 10 MHz clock, 100 ps edges through 50 Ohm
VCLK   CLKS    0       pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
RCLK   CLKS    CLKA    50
XBCLK  CLKB    CLKA    VIN     0       sg13g2_buf_1

* reset released at 1 us, START high from 4.9 to 5.9 us, 1 ns edges
VRST   RSTS    0       pwl(0 0 1u 0 1.001u {vdd})
RRST   RSTS    RSTA    1k
XBRST  RSTB    RSTA    VIN     0       sg13g2_buf_1
VSTART STARTS  0       pwl(0 0 4.9u 0 4.901u {vdd} 5.9u {vdd} 5.901u 0)
RSTART STARTS  STARTA  1k
XBSTRT STARTB  STARTA  VIN     0       sg13g2_buf_1

* RET held low
RRET   RETA    0       1k
XBRET  RETB    RETA    VIN     0       sg13g2_buf_1

* window flags, back to their own polarity after the fixture's inverters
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
.include powerup.sp

ALOGIC [CLKB RSTB STARTB UVB OVB RETB CMPB]
+      [d_clk d_rst_n d_start d_uv d_ov d_ret d_cmp] tologic
ACTRL  [d_clk d_rst_n d_start d_uv d_ov d_ret d_cmp]
+      [d_tl1 d_tl0 d_sdo d_done d_en d_hold d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_ack d_cmp_clk] ctrlrtl
AOUT   [d_tl1 d_tl0 d_sdo d_done d_enp d_hold d_rc7p d_rc6p d_rc5p d_rc4p d_rc3p d_rc2p d_rc1p d_rc0p d_clkp]
+      [TLD1 TLD0 SDOD DONED END HOLDD RCD7 RCD6 RCD5 RCD4 RCD3 RCD2 RCD1 RCD0 CMPCLKD] toanalog

* test load select into the fixture's inverters, outputs through buffers
XBTL0  TLN0    TLD0    VIN     0       sg13g2_inv_1
XBTL1  TLN1    TLD1    VIN     0       sg13g2_inv_1
XBSDO  SDO     SDOD    VIN     0       sg13g2_buf_1
XBDONE DONE    DONED   VIN     0       sg13g2_buf_1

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

* comparator clock, held high with RET low, through 50 Ohm as the bench's
* clock: from a kit buffer the operating point failed at ss_cold
RCCLK  CMPCLKD CLK     50

.control
save vin vout tl0 tl1 sdo done

* The clock edges and bridge events put their own breakpoints, so a 20 ns
* step elsewhere moved only the worst dip, by 8 uV. ngspice lowers trtol to
* 1 for the whole circuit once an XSPICE device is present, and xtrtol gives
* back the 7 of every other bench; at tt that moved the worst dip by 14 uV
* and took 289 CPU s against 455.
set xtrtol=7
tran 20n 45u

* -----------------------------------------------------------------------------
* Sequence edges
* -----------------------------------------------------------------------------
* TL0 rises at the first step, falls at the second, rises at the third and
* falls when the load turns off. A measure that fails keeps the -1 set here.
let vin_level = -1
let t_on      = -1
let t_end1    = -1
let t_end2    = -1
let t_end3    = -1
let t_tl1_on  = -1
let t_tl1_off = -1
let t_done    = -1
meas tran vin_level find v(vin) at=1u
let half = vin_level / 2
meas tran t_on      when v(tl0)=$&half rise=1
meas tran t_end1    when v(tl0)=$&half fall=1
meas tran t_end2    when v(tl0)=$&half rise=2
meas tran t_end3    when v(tl0)=$&half fall=2
meas tran t_tl1_on  when v(tl1)=$&half rise=1
meas tran t_tl1_off when v(tl1)=$&half fall=1
meas tran t_done    when v(done)=$&half rise=1

let valid = 1
if (vin_level lt 0) or (t_on lt 0) or (t_end1 lt 0) or (t_end2 lt 0) or (t_end3 lt 0)
  echo "Error: system.sp: a TL0 edge of the test sequence is missing"
  let valid = 0
end
if (t_tl1_on lt 0) or (t_tl1_off lt 0) or (t_done lt 0)
  echo "Error: system.sp: a TL1 or DONE edge of the test sequence is missing"
  let valid = 0
end

* 128 cycles a step, TL1 with the second and third steps, DONE after the last
let dwell1 = t_end1 - t_on
let dwell2 = t_end2 - t_end1
let dwell3 = t_end3 - t_end2
let dwell_off = abs(dwell1 - 12.8u) + abs(dwell2 - 12.8u) + abs(dwell3 - 12.8u)
let tl1_off = abs(t_tl1_on - t_end1) + abs(t_tl1_off - t_end3)
if (dwell_off gt 10n) or (tl1_off gt 10n) or (t_done lt t_end3) or (t_done gt t_end3 + 1u)
  echo "Error: system.sp: the TL sequence or DONE is out of step"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Output at the sample instants
* -----------------------------------------------------------------------------
* UV and OV enter the synchroniser two cycles before the step ends.
let t_sample1 = t_end1 - 200n
let t_sample2 = t_end2 - 200n
let t_sample3 = t_end3 - 200n
let vout_idle  = -1
let vout_min   = -1
let vout_step1 = -1
let vout_step2 = -1
let vout_step3 = -1
meas tran vout_idle  find v(vout) at=$&t_on
meas tran vout_min   min  v(vout) from=$&t_on to=$&t_end3
meas tran vout_step1 find v(vout) at=$&t_sample1
meas tran vout_step2 find v(vout) at=$&t_sample2
meas tran vout_step3 find v(vout) at=$&t_sample3
if (vout_idle le 0) or (vout_min le 0) or (vout_step1 le 0) or (vout_step2 le 0) or (vout_step3 le 0)
  echo "Error: system.sp: VOUT was not measured at every sample instant"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Shifted bits
* -----------------------------------------------------------------------------
* SDO carries the bits in the three cycles before DONE rises, the 0.1 mA
* step first. Each is read mid-cycle and must sit near a rail.
let t_bit1 = t_done - 250n
let t_bit2 = t_done - 150n
let t_bit3 = t_done - 50n
let sdo1 = -1
let sdo2 = -1
let sdo3 = -1
meas tran sdo1 find v(sdo) at=$&t_bit1
meas tran sdo2 find v(sdo) at=$&t_bit2
meas tran sdo3 find v(sdo) at=$&t_bit3
let low  = 0.2 * vin_level
let high = 0.8 * vin_level
let sdo_clear = ((sdo1 ge 0) and (sdo1 lt low)) or (sdo1 gt high)
let sdo_clear = sdo_clear and (((sdo2 ge 0) and (sdo2 lt low)) or (sdo2 gt high))
let sdo_clear = sdo_clear and (((sdo3 ge 0) and (sdo3 lt low)) or (sdo3 gt high))
if not sdo_clear
  echo "Error: system.sp: an SDO bit is missing or between the levels"
  let valid = 0
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let bit1  = sdo1 gt half
let bit2  = sdo2 gt half
let bit3  = sdo3 gt half
let pass1 = (vout_step1 gt trip_low) and (vout_step1 lt trip_high)
let pass2 = (vout_step2 gt trip_low) and (vout_step2 lt trip_high)
let pass3 = (vout_step3 gt trip_low) and (vout_step3 lt trip_high)
let bit_errors = abs(bit1 - pass1) + abs(bit2 - pass2) + abs(bit3 - pass3)
let error1 = abs(vout_step1 / target - 1) * 100
let error2 = abs(vout_step2 / target - 1) * 100
let error3 = abs(vout_step3 / target - 1) * 100
let error_pct = max(max(error1, error2), error3)
let dip_mv = (vout_idle - vout_min) * 1000
if valid
  echo "vout_step1 = $&vout_step1"
  echo "vout_step2 = $&vout_step2"
  echo "vout_step3 = $&vout_step3"
  echo "sdo_bit1 = $&bit1"
  echo "sdo_bit2 = $&bit2"
  echo "sdo_bit3 = $&bit3"
  echo "error_pct = $&error_pct"
  echo "dip_mv = $&dip_mv"
  echo "bit_errors = $&bit_errors"
end
.endc
.end
