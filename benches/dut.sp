* =============================================================================
* dut.sp                    Maglo top level for testbenches
* =============================================================================
* signoff supplies the leaf cells of ip/ and the kit cells from their own
* netlists, so only the top level and the kit library are named here.
.include sg13g2_stdcell.spice
.include ../ip/maglo.sp
