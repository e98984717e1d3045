# sieslice_logic timing, ps and fF

set ck2_period  500
set word_period 2000
set apb_period  10000

# clocks: ck2 from the retimer, wclk = ck2 / 4 rising with it, APB apart
create_clock -name ck2  -period $ck2_period  [get_ports ck2]
create_clock -name wclk -period $word_period [get_ports wclk]
create_clock -name pclk -period $apb_period  [get_ports pclk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The APB clock is unrelated to the slice's: each crossing goes through two
# flops or a handshake, so it keeps a bound of one word clock and no hold
# check.
set_max_delay $word_period -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks {ck2 wclk}]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks {ck2 wclk}] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks {ck2 wclk}]
set_false_path -hold -from [get_clocks {ck2 wclk}] -to [get_clocks pclk]

# port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# input and output budgets, as fractions of their clock's period
set rx_budget      0.3
set control_budget 0.2
set apb_budget     0.2

# retimer outputs, launched on ck2
set_input_delay -clock ck2 -max [expr {$rx_budget * $ck2_period}] [get_ports rx*]
set_input_delay -clock ck2 -min 20 [get_ports rx*]

# codes, trims and cal to the slice's analog, held between word-clock edges
set slice_controls [get_ports {cal pi_code* dtap* etap* trim*}]
set_output_delay -clock wclk -max [expr {$control_budget * $word_period}] $slice_controls
set_output_delay -clock wclk -min 0 $slice_controls

# APB
set apb_inputs  [get_ports {psel penable pwrite paddr* pwdata* pstrb* pprot*}]
set apb_outputs [get_ports {pready pslverr prdata*}]
set_input_delay  -clock pclk -max [expr {$apb_budget * $apb_period}] $apb_inputs
set_input_delay  -clock pclk -min 100 $apb_inputs
set_output_delay -clock pclk -max [expr {$apb_budget * $apb_period}] $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs

# Both resets assert without a clock and release through their own
# synchroniser, so the ports themselves are not timed.
set_false_path -from [get_ports {rst_n presetn}]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
