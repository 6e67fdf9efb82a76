* =============================================================================
* powerup.sp                reset levels of the logic top at the start
* =============================================================================
* Icarus runs from the logic's first event at 50 ns, so every output of the
* logic top reads low at the operating point. Until 100 ns the lines that
* reset sets high (RC, EN and the comparator clock) are held high, as they
* are in the product from power-up. With the comparator's clock low there
* the system bench's operating point failed at ss_cold. The bench that
* includes this file defines the bridge model tologic.
.model either   d_or        rise_delay=10p fall_delay=10p

VPUP   PUPS    0       pwl(0 {vdd} 100n {vdd} 101n 0)
APUP   [PUPS]  [d_pup] tologic

AUPEN  [d_en d_pup]      d_enp   either
AUPCK  [d_cmp_clk d_pup] d_clkp  either
AUPRC7 [d_rc7 d_pup]     d_rc7p  either
AUPRC6 [d_rc6 d_pup]     d_rc6p  either
AUPRC5 [d_rc5 d_pup]     d_rc5p  either
AUPRC4 [d_rc4 d_pup]     d_rc4p  either
AUPRC3 [d_rc3 d_pup]     d_rc3p  either
AUPRC2 [d_rc2 d_pup]     d_rc2p  either
AUPRC1 [d_rc1 d_pup]     d_rc1p  either
AUPRC0 [d_rc0 d_pup]     d_rc0p  either
