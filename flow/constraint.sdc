# padtempadc_ctrl constraints

current_design padtempadc_ctrl

# 32.768 kHz clock
set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# Drive and load
set_input_transition 0.5 [all_inputs]
# The comparator's SR latch is made of long-channel devices, so bs edges are slow
set_input_transition 2.0 [get_ports bs]
set_load 0.01 [all_outputs]

# Comparator decision
# bs changes only when the comparator decides, after phi1d falls about 230 ns
# past the falling edge of clk, and its SR latch holds it through reset. The
# maximum leaves 1 us for the slow corner.
set_input_delay -clock clk -max [expr {$period / 2 + 1000}] [get_ports bs]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports bs]

# Power-down from the SoC
# pd clears every register asynchronously, so its release is timed for
# recovery and removal like any input driven by a register of the SoC.
set_input_delay -clock clk -max [expr {$period * 0.2}] [get_ports pd]
set_input_delay -clock clk -min 0 [get_ports pd]

# Controls to phase_gen
# sel, chop and rst_int must settle within 100 ns of the rising edge, before
# phase_gen's latches open with phi1d (about 343 ns at tt, sooner at ff).
set_output_delay -clock clk -max [expr {$period - 100}] [get_ports {sel[*] chop rst_int}]
set_output_delay -clock clk -min 0 [get_ports {sel[*] chop rst_int}]

# Result to the SoC
set_output_delay -clock clk -max [expr {$period * 0.2}] [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]

# Derate of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
