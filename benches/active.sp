* =============================================================================
* active.sp                 mode lines held in the analog mode
* =============================================================================
* Every line hangs from VIN or ground through 1 kOhm, so it follows the
* supply in the start-up and supply rejection benches.

* analog side on, gate not held
REN    VIN     EN      1k
RHOLD  HOLD    0       1k

* retention code, off unless a bench sets rcode
.param rcode=0
RRC0   VIN     RC0     {floor(rcode / 1) - 2 * floor(rcode / 2) ? 1e12 : 1k}
RRC1   VIN     RC1     {floor(rcode / 2) - 2 * floor(rcode / 4) ? 1e12 : 1k}
RRC2   VIN     RC2     {floor(rcode / 4) - 2 * floor(rcode / 8) ? 1e12 : 1k}
RRC3   VIN     RC3     {floor(rcode / 8) - 2 * floor(rcode / 16) ? 1e12 : 1k}
RRC4   VIN     RC4     {floor(rcode / 16) - 2 * floor(rcode / 32) ? 1e12 : 1k}
RRC5   VIN     RC5     {floor(rcode / 32) - 2 * floor(rcode / 64) ? 1e12 : 1k}
RRC6   VIN     RC6     {floor(rcode / 64) - 2 * floor(rcode / 128) ? 1e12 : 1k}
RRC7   VIN     RC7     {floor(rcode / 128) ? 1e12 : 1k}
RRC0L  RC0     0       {floor(rcode / 1) - 2 * floor(rcode / 2) ? 1k : 1e12}
RRC1L  RC1     0       {floor(rcode / 2) - 2 * floor(rcode / 4) ? 1k : 1e12}
RRC2L  RC2     0       {floor(rcode / 4) - 2 * floor(rcode / 8) ? 1k : 1e12}
RRC3L  RC3     0       {floor(rcode / 8) - 2 * floor(rcode / 16) ? 1k : 1e12}
RRC4L  RC4     0       {floor(rcode / 16) - 2 * floor(rcode / 32) ? 1k : 1e12}
RRC5L  RC5     0       {floor(rcode / 32) - 2 * floor(rcode / 64) ? 1k : 1e12}
RRC6L  RC6     0       {floor(rcode / 64) - 2 * floor(rcode / 128) ? 1k : 1e12}
RRC7L  RC7     0       {floor(rcode / 128) ? 1k : 1e12}

* comparator clock held low after one cycle, its flag into a kit inverter
*   An operating point finds the comparator's latches balanced, which draws
*   8 to 118 uA at ss_cold and ff_hot, so a transient first takes one sample
*   and one decision, which leave them in a held state.
VCLK   CLKS    0       pulse(0 {vdd} 20n 100p 100p 50n 1)
RCLK   CLKS    CLK     1k
XLCMP  CMPN    CMP     VIN     0       sg13g2_inv_1
