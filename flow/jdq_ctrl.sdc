# jdq_ctrl constraints
# flow/jdq_flow.py writes the measured windows above this text as d_setup_ns, d_hold_ns,
# rq_min_ns, rq_max_ns and rck_high_ns.

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name ck250 -period 4.0 [get_ports ck250]
set rck_clocks {}
for {set dq 0} {$dq < [llength [get_ports {rck[*]}]]} {incr dq} {
    create_clock -name rck$dq -period 2.0 -waveform [list 0 $rck_high_ns] [get_ports "rck\[$dq\]"]
    lappend rck_clocks rck$dq
}
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load every port
# ck250 and rck come from inverters in ser8 and demux of about clkinv_4's size, and clk from
# the lane's clock buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_16 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports {ck250 rck[*]}]
set_load 0.02 [all_outputs]
set_max_fanout 20 [current_design]

# Core clock ports
# The register interface, the user words and the analog codes meet registers of the byte lane
# on the same core clock tree, so their budgets count from the mean clock arrival.
set core_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re tx_word[*]}]
set core_outputs [get_ports {reg_rdata[*] rx_word[*] rx_valid[*] zcu[*] zcd[*] zpu[*] zpd[*]
    zq_zcu[*] zq_zcd[*] zq_zpu[*] zq_zpd[*] zsel zck rrst tap[*] vsel[*] trim0[*] trim1[*] dly[*] cal[*] oe[*] odt[*]}]
set core_clock [at_mean_arrival clk]
set_input_delay {*}$core_clock -max 1.0 $core_inputs
set_input_delay {*}$core_clock -min 0.1 $core_inputs
set_output_delay {*}$core_clock -max 2.0 $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs

# Serialiser data
# ser8 makes ck250 and clocks its capture flops from the same node as the pin, so d counts
# from the clock at the port, and the logic's own tree latency is charged to the path.
set_output_delay -clock ck250 -max $d_setup_ns [get_ports {d[*]}]
set_output_delay -clock ck250 -min [expr {-$d_hold_ns}] [get_ports {d[*]}]

# Words into the serialiser
# tx_ser takes a word on the rising ck250 that coincides with the next core clock edge, 8 ns
# after the edge that launched it; at the rising ck250 4 ns after the launch, load is low and
# d takes upper instead. Setup is therefore checked at the second rising edge, and hold at the
# launch edge, which is the next word's launch against the 8 ns capture.
set serialiser_words [get_cells {serialiser.d* serialiser.upper*}]
set_multicycle_path -setup -end 2 -from [get_clocks clk] -to $serialiser_words
set_multicycle_path -hold -end 1 -from [get_clocks clk] -to $serialiser_words

# Demux words
# The demux launches rq from rck at its pin, and the logic takes rq on the falling edge.
for {set dq 0} {$dq < [llength $rck_clocks]} {incr dq} {
    set word [get_ports [list "rq\[[expr {4 * $dq}]\]" "rq\[[expr {4 * $dq + 1}]\]" \
        "rq\[[expr {4 * $dq + 2}]\]" "rq\[[expr {4 * $dq + 3}]\]"]]
    set_input_delay -clock rck$dq -max $rq_max_ns $word
    set_input_delay -clock rck$dq -min $rq_min_ns $word
}

# Asynchronous inputs
# rst_n is released through a reset synchroniser and zcmp through a two-flop synchroniser,
# so each keeps a bound of half a core clock period and no hold check.
set asynchronous [get_ports {rst_n zcmp}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Crossings between the core clock and each rck
# The receive FIFO hands over a word that was written more than a core clock period earlier,
# and its Gray write pointer and the slicer bits pass two-flop synchronisers, so a path
# from rck to clk keeps a bound of one core clock period. The core reset reaches each rck's
# release synchroniser and, while the ring's inputs hold their reset values, its registers,
# and keeps a bound of one rck period.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks $rck_clocks] -to [get_clocks clk]
set_false_path -hold -from [get_clocks $rck_clocks] -to [get_clocks clk]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks $rck_clocks]
set_false_path -hold -from [get_clocks clk] -to [get_clocks $rck_clocks]

# Release of the serialiser's reset
# The core reset reaches tx_ser's own reset synchroniser on ck250 as an asynchronous release.
set core_reset [get_cells core_release.rst_n_out*]
set_max_delay 2.0 -ignore_clock_latency -from $core_reset -to [get_clocks ck250]
set_false_path -hold -from $core_reset -to [get_clocks ck250]
