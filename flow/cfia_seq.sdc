# cfia_seq at the tester's 10 MHz TCK and the demodulator's 8 MHz DCLK
set clk_period 100
set half_period [expr {$clk_period / 2.0}]
set dclk_period 125
set dclk_half_period [expr {$dclk_period / 2.0}]
set setup_uncertainty 0.2

create_clock -name tck -period $clk_period [get_ports tck]
create_clock -name dclk -period $dclk_period [get_ports dclk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks {tck dclk}]
set_clock_uncertainty -hold 0.05 [get_clocks {tck dclk}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {tck dclk}]
}
set_clock_groups -asynchronous -group [get_clocks tck] -group [get_clocks dclk]

# 5% on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {test tck dclk demod pol}]

# TEST is asynchronous to the sequencer but the tester moves it only while TCK is
# low and at least half a period before the next rising edge. Both bounds are
# therefore the falling edge, which times its release against the flops'
# recovery and removal.
set_input_delay -max $half_period -clock tck [get_ports test]
set_input_delay -min $half_period -clock tck [get_ports test]

# Requests drive the interlocked switch drivers of cfia_testnet (1.5 um of gate
# each, with wire). They must settle within half a period.
set requests [get_ports {pad_req tone_req short_req}]
set_load 0.01 $requests
set_output_delay -max $half_period -clock tck $requests
set_output_delay -min 0 -clock tck $requests

# DEMOD and POL follow the same rule as TEST, against DCLK
set_input_delay -max $dclk_half_period -clock dclk [get_ports {demod pol}]
set_input_delay -min $dclk_half_period -clock dclk [get_ports {demod pol}]

# Each LO drives the switch gates of one demodulator channel. The output delay
# leaves exactly 1 ns from the DCLK pin after the setup uncertainty, and the
# propagated clock puts the tree's latency inside that bound. The bound is a phase
# error at 1 MHz (0.36 deg), not a capture by other logic.
set lo_bound 1.0
set lo_outputs [get_ports {lo_i lo_ib lo_q lo_qb}]
set_load 0.02 $lo_outputs
set_output_delay -max [expr {$dclk_period - $lo_bound - $setup_uncertainty}] -clock dclk $lo_outputs
set_output_delay -min 0 -clock dclk $lo_outputs
