# =============================================================================
# maglo_ctrl.sdc            Maglo logic top timing constraints
# =============================================================================
current_design maglo_ctrl

# Clock
create_clock -name CLK -period 100.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Comparator clock
# CMP_CLK is CLK through an AND with an enable from a falling-edge register,
# so it leaves as a clock of its own. Timed as data, its rising edge would
# count against the registers' mean arrival and fail hold by the depth of
# their tree. CMP keeps its budget from CLK, since the AND and the output
# buffer delay the comparator's falling edge by well under a nanosecond.
create_generated_clock -name CMP_CLK -source [get_ports CLK] -divide_by 1 [get_ports CMP_CLK]

# The timer infers no gating check at the AND. The enable register sits below
# the register tree and behind an inverter, so its output changes after CLK
# has fallen at the AND, which hangs from a shorter branch.

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
# START, RET and RST_N come from off chip, UV and OV from the window
# comparators, and the outputs go to the test load, the analog side and off
# chip. Each port is given a fifth of the period outside the block, counted
# from the mean clock arrival at the registers once the tree is built.
# CMP leaves the comparator's latch after the falling edge, so it is given
# the half period as well.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set inputs  [get_ports {RST_N START UV OV RET}]
set outputs [get_ports {TL[0] TL[1] SDO DONE EN HOLD RC[*] RET_ACK}]

set_input_delay  {*}$outside -max 20.0 $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_input_delay  {*}$outside -max 70.0 [get_ports CMP]
set_input_delay  {*}$outside -min 0.0  [get_ports CMP]
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
