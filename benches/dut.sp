* =============================================================================
* dut.sp                    Maglo top level and leaf cells for testbenches
* =============================================================================
* Undrawn cells come from ip/ and drawn ones from their extraction. signoff
* replaces every cell that a configuration lists with its own netlist, so
* one deck serves the whole-circuit and the drawn-cell configurations.
* One thread an ngspice run: ngspice takes two by default, and signoff
* already runs the benches side by side on every core.
.option num_threads=1

.include sg13g2_stdcell.spice
.include ../ip/maglo.sp

* schematic cells
.include ../ip/bias.sp
.include ../ip/limit_sense.sp
.include ../ip/limit_clamp.sp
.include ../ip/trim_decode.sp
.include ../ip/window.sp
.include ../ip/testload.sp
.include ../ip/cout.sp
.include ../ip/ret_pass.sp
.include ../ip/ret_comparator.sp

* drawn cells, extracted by make extract
.include ../build/extracted/ea.spice
.include ../build/extracted/pass_merged.spice
.include ../build/extracted/divider.spice
