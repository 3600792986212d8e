current_design ishvane_logic

# phases of the 62.5 ns period, ns
set period 62.5
create_clock -name p2 -period $period -waveform {15.8 30.5} [get_ports p2]
create_clock -name p3 -period $period -waveform {31.5 44.5} [get_ports p3]
create_clock -name p4 -period $period -waveform {46.5 61.5} [get_ports p4]

# Virtual clocks: p1 frames the period and rst_n. The comparators strobe at s1 (12.3 ns)
# and s2 (30.8 ns) and decide 0.3 to 1.5 ns later, plus 0.3 ns of SR latch, so their
# clocks mark the latest valid decision and the earliest comes 1.5 ns before it.
create_clock -name p1 -period $period -waveform {0.0 12.0}
create_clock -name s1_valid -period $period -waveform {14.1 29.8}
create_clock -name s2_valid -period $period -waveform {32.6 47.8}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# comparator and guard decisions
set_input_delay -clock s1_valid -max 0.0 [get_ports {cx ca2 g2p g2n}]
set_input_delay -clock s1_valid -min -1.5 [get_ports {cx ca2 g2p g2n}]
set_input_delay -clock s2_valid -max 0.0 [get_ports {ca1 g1p g1n}]
set_input_delay -clock s2_valid -min -1.5 [get_ports {ca1 g1p g1n}]

# rst_n is released at the start of a period
set_input_delay -clock p1 -max 1.0 [get_ports rst_n]
set_input_delay -clock p1 -min 0.0 [get_ports rst_n]

# each comparator and guard output comes from a NAND of its SR latch, sized like nand2_2
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_2 -pin Y -from_pin A [get_ports {cx ca1 ca2 g1p g1n g2p g2n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n p2 p3 p4}]
set_load 0.02 [all_outputs]

# chop reaches the choppers 0.5 ns before the next s1 strobe
set_output_delay -clock s1_valid -max 2.3 [get_ports chop]
set_output_delay -clock s1_valid -min 0.0 [get_ports chop]

# Y is read once a period, and the next p2 rise bounds it
set_output_delay -clock p2 -max 0.0 [get_ports {y[*]}]
set_output_delay -clock p2 -min 0.0 [get_ports {y[*]}]

# The comparator-to-DAC-select path is the logic's 0.6 ns share of the 3.5 ns from s1
# to p2, so it is bounded on its own and the selects carry no output delay.
set_max_delay 0.6 -from [get_ports {cx ca1 ca2}] -to [get_ports {t1p t1n t2p t2n}]

# The t1 terms change at p4's fall, 16.8 ns before p2 rises. The t2 terms change at
# p3's fall, only 2 ns before p4 rises, but the switch driver gates each select with
# its integrate phase, so a select that settles before p4 rises loses no time. The
# bound keeps 0.2 ns of the 2 ns, the setup uncertainty of the clocks, as margin.
set_max_delay 10.0 -from [get_clocks p4] -to [get_ports {t1p t1n t2p t2n}]
set_max_delay 1.8 -from [get_clocks p3] -to [get_ports {t1p t1n t2p t2n}]

# once the tree is built, the real clocks carry their latency
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {p2 p3 p4}]
}
