# SAFIQ control logic, function mode
source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 20 [get_ports ref_clk]

# fb is the oscillator divided by 8, 10 or 12, at most 600 / 8 = 75 MHz
create_clock -name fb -period 13.33 [get_ports fb]

# div2 is the oscillator divided by 2, at most 300 MHz
create_clock -name div2 -period 3.33 [get_ports div2]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# Ripple stages of the div2 counter. Each output bit clocks the next stage on its falling edge, so the
# output of every stage that drives another gets a clock at twice the period of the one before. We
# create them only once the tree is built, because the tree builder crashes (signal 11) on a clock that
# starts at a register's output. Until then the stages are untimed.
set stages {}
set stage_clocks {}
if {$tree_built} {
  # The flow's database escapes the brackets of these names, so the patterns match them with ?
  lappend stages {div2_counter.first_stage*}
  for {set bit 1} {$bit < 11} {incr bit} {
    lappend stages [format {div2_counter.gen_stage?%d?.stage*} $bit]
  }
  set bit 0
  foreach stage $stages {
    set output [get_pins $stage/Q]
    if {[llength $output] != 1} { error "ripple stage $bit: expected one output pin, found [llength $output]" }
    create_clock -name div2_count$bit -period [expr {3.33 * (2 << $bit)}] $output
    lappend stage_clocks div2_count$bit
    incr bit
  }
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set clock_ports [get_ports {ref_clk fb div2}]
set data_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Ports against ref_clk: the register bus and the analog controls meet on-chip neighbours in the same
# domain, which take 30 % of the cycle on their side. Budgets count from the tree's mean arrival.
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 6.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Gray count of fb into the falling-edge synchroniser. One fb period at 75 MHz, so the bits are sampled
# at most one code apart.
set_max_delay 13.33 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# Reset release into the fb and div2 domains, which have no reset synchroniser. The div2 counter is held
# by clear and enable beyond reset, and a corrupted first fb count only offsets the running count.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks [list fb div2 {*}$stage_clocks]]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks [list fb div2 {*}$stage_clocks]]

# Enable and clear of the div2 counter. One div2 period, so clear is released before the enable
# has passed the two-flop synchroniser.
set_max_delay 3.33 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks [list div2 {*}$stage_clocks]]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks [list div2 {*}$stage_clocks]]

# Count of the div2 counter, read four ref_clk cycles after it stops. One ref_clk period.
set_max_delay 20 -ignore_clock_latency -from [get_clocks [list div2 {*}$stage_clocks]] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks [list div2 {*}$stage_clocks]] -to [get_clocks ref_clk]

# Clock as data. STA also starts a data path at each stage's output, under the clock created there, back
# into the stage's own D. The real toggle path starts at the stage's clock pin and keeps its checks.
foreach stage $stages clock $stage_clocks {
  set_false_path -from [get_clocks $clock] -to [get_pins $stage/D]
}
