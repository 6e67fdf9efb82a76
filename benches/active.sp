* =============================================================================
* active.sp                 mode lines held in the analog mode
* =============================================================================
* Every line hangs from VIN or ground through 1 kOhm, so it follows the
* supply in the start-up and supply rejection benches.

* analog side on, gate not held
REN    VIN     EN      1k
RHOLD  HOLD    0       1k

* retention code off, every group's line high
RRC0   VIN     RC0     1k
RRC1   VIN     RC1     1k
RRC2   VIN     RC2     1k
RRC3   VIN     RC3     1k
RRC4   VIN     RC4     1k
RRC5   VIN     RC5     1k
RRC6   VIN     RC6     1k
RRC7   VIN     RC7     1k

* comparator clock held low after one cycle, its flag into a kit inverter
*   An operating point finds the comparator's latches balanced, which draws
*   8 to 118 uA at ss_cold and ff_hot, so a transient first takes one sample
*   and one decision, which leave them in a held state.
VCLK   CLKS    0       pulse(0 {vdd} 20n 100p 100p 50n 1)
RCLK   CLKS    CLK     1k
XLCMP  CMPN    CMP     VIN     0       sg13g2_inv_1
