# ============================================================================
# constraint.sdc   interface timing of the controller
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 200 -waveform {0 100} [get_ports clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port groups
# ----------------------------------------------------------------------------

set odd_raw     [get_ports {raw[18] raw[17] raw[14] raw[13] raw[10] raw[9] raw[6] raw[5] raw[2] raw[1] raw[0]}]
set even_raw    [get_ports {raw[16] raw[15] raw[12] raw[11] raw[8] raw[7] raw[4] raw[3]}]
set system_in   [get_ports {pd cal_start trim_load trim1_in[*] trim2_in[*]}]
set reset       [get_ports rst_n]
set rising_out  [get_ports {cal1 cal2 force1[*] dither[*] trim1[*] trim2[*]
                            code[*] valid cal_busy trim_limit trim1_code[*] trim2_code[*]}]
set falling_out [get_ports {force2[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $odd_raw $even_raw $system_in $reset]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Raw bits change about 97 ns after the edge before the one that captures
# them and must stay 40 ns clear of the capturing edge, so each may change
# between 40 ns and 200 - 40 = 160 ns after the previous edge of its kind.
# Even-stage bits are strobed near 197 ns, 97 ns after clk falls, and are
# captured at clk falling. The system's inputs keep the same rule at clk
# rising.
set_input_delay -clock clk             -max 160 [concat $odd_raw $system_in]
set_input_delay -clock clk             -min 40  [concat $odd_raw $system_in]
set_input_delay -clock clk -clock_fall -max 160 $even_raw
set_input_delay -clock clk -clock_fall -min 40  $even_raw

# The reset is asynchronous and clears registers of both edges, so its
# release is bounded to 10 ns inside the block instead of to either edge.
set_max_delay 10 -ignore_clock_latency -from $reset

# No hold bound on the asynchronous reset
set_false_path -hold -from $reset

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# adc_core first uses an output about 100 ns after the edge that launches it
# (stage 1 sampling ends and its amplification starts near clk falling,
# stage 2 amplifies from clk rising). The output must settle 40 ns before
# that, within 60 ns of its own edge, so -max is 200 - 60 = 140. The stage
# that used the old value stops a few ns before the next launching edge, so
# the value may change right after that edge (-min 0).
set_output_delay -clock clk             -max 140 $rising_out
set_output_delay -clock clk             -min 0   $rising_out
set_output_delay -clock clk -clock_fall -max 140 $falling_out
set_output_delay -clock clk -clock_fall -min 0   $falling_out
