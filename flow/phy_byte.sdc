# ----------------------------------------------------------------------------
# phy_byte.sdc : clocks, port delays and crossings of phy_byte
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set word_period   5.0
set core_period   10.0
set strobe_period 5.0
set port_fraction 0.3
set bus_fraction  0.2

# clk is created on the buffer that the flow places right after the
# divider register, because the tree builder crashes on a generated clock
# at a register's own output. Until that buffer exists, in the first
# reading after synthesis, clk and its constraints are left out.
set divided [llength [get_cells -quiet clk_root]]

# ============================================================================
# Clocks
# ============================================================================

create_clock -name wclk -period $word_period [get_ports wclk]

if {$divided} {
    create_generated_clock -name clk -source [get_ports wclk] -divide_by 2 \
        [get_pins clk_root/X]
}

for {set pin 0} {$pin < 8} {incr pin} {
    create_clock -name rclk$pin -period $strobe_period [get_ports "rclk\[$pin\]"]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ============================================================================
# Derates
# ============================================================================

# On-chip variation, early and late, on cells and nets of clocks and data
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Drivers and loads
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ============================================================================
# Ports
# ============================================================================

# The controller, the serialisers and the deserialisers sit beside the
# byte, so 30% of each period is left outside for their clock-to-output,
# setup and wiring, and nothing for hold beyond the clock uncertainty.
set core_inputs [get_ports {zq_pad_high zq_inner_high}]
set write_inputs [get_ports {user_write_valid user_write_data*}]
set core_outputs [get_ports {
    user_read_valid* user_read_data*
    dram_write dram_read dram_address* dram_short
    pd_code* odt_code* vref_code* trim_even* trim_odd* strobe_code*
    gate_shift* gate_phase* rx_en odt_en
    zq_replica_en zq_pad_clk zq_inner_clk zq_pd_trial* zq_pu_trial*
}]
set word_outputs [get_ports {gate_en}]

if {$divided} {
    set core_clock [at_mean_arrival clk]
    set_input_delay  {*}$core_clock -max [expr {$port_fraction * $core_period}] $core_inputs
    set_input_delay  {*}$core_clock -min 0.0 $core_inputs
    set_output_delay {*}$core_clock -max [expr {$port_fraction * $core_period}] $core_outputs
    set_output_delay {*}$core_clock -min 0.0 $core_outputs

    # APB read data is decoded from paddr within the same cycle, so the
    # bus keeps 20% of the period at each end and 60% for the decode.
    set bus_inputs  [get_ports {psel penable pwrite paddr* pwdata*}]
    set bus_outputs [get_ports {prdata* pready pslverr}]
    set_input_delay  {*}$core_clock -max [expr {$bus_fraction * $core_period}] $bus_inputs
    set_input_delay  {*}$core_clock -min 0.0 $bus_inputs
    set_output_delay {*}$core_clock -max [expr {$bus_fraction * $core_period}] $bus_outputs
    set_output_delay {*}$core_clock -min 0.0 $bus_outputs

    # The write words are taken by wr_pack on wclk one word period after
    # the clk edge that launches them, so their budget is of that period.
    set_input_delay  {*}$core_clock -max [expr {$port_fraction * $word_period}] $write_inputs
    set_input_delay  {*}$core_clock -min 0.0 $write_inputs
}

set word_clock [at_mean_arrival wclk]
set_output_delay {*}$word_clock -max [expr {$port_fraction * $word_period}] $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# ser8 and ser_dqs take the write words and enable on the serialiser's own
# wclk, the net that drives the wclk port, so these ports are timed from the
# port edge with the whole clock tree in front of their registers, not from
# the registers' mean arrival. Each window is the earliest and latest launch
# after that edge at which the serialisers still send the right bits and
# frame them with the strobe at slow, typical and fast (bench write_window of
# benches/tx_logic.toml). The -max delay is the period less the latest
# launch, the -min delay the earliest launch negated.
set data_window   {0.0 3.6}
set enable_window {0.0 4.8}
foreach {ports window} [list [get_ports write_data*] $data_window \
                            [get_ports write_valid] $enable_window] {
    lassign $window earliest latest
    set_output_delay -clock wclk -max [expr {$word_period - $latest}] $ports
    set_output_delay -clock wclk -min [expr {-$earliest}] $ports
}

# The reset is asserted asynchronously and released through the two-flop
# synchroniser on wclk, so its removal is not checked.
set_input_delay {*}$word_clock -max [expr {$port_fraction * $word_period}] [get_ports rst_n]
set_input_delay {*}$word_clock -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The synchronised reset also holds the clk divider, so clk has no rising
# edge until one word period after the release. Its removal at the clk
# registers is therefore not checked, and its recovery is.
if {$divided} {
    set_false_path -hold -from [get_cells wclk_rst_n*] -to [get_clocks clk]
}

for {set pin 0} {$pin < 8} {incr pin} {
    set strobe_clock [at_mean_arrival rclk$pin]
    set read_inputs {}
    for {set bit [expr {8 * $pin}]} {$bit < 8 * $pin + 8} {incr bit} {
        lappend read_inputs [get_ports "read_data\[$bit\]"]
    }
    set_input_delay {*}$strobe_clock -max [expr {$port_fraction * $strobe_period}] $read_inputs
    set_input_delay {*}$strobe_clock -min 0.0 $read_inputs
}

# ============================================================================
# Crossings
# ============================================================================

# Each rclk is asynchronous to wclk and clk. Its FIFO's Gray write pointer
# and words reach clk, and wclk's synchronised reset reaches its write
# side. Both are bounded to one strobe period without the clock trees, and
# have no hold check.
for {set pin 0} {$pin < 8} {incr pin} {
    if {$divided} {
        set_max_delay $strobe_period -ignore_clock_latency \
            -from [get_clocks rclk$pin] -to [get_clocks clk]
        set_false_path -hold -from [get_clocks rclk$pin] -to [get_clocks clk]
    }
    set_max_delay $strobe_period -ignore_clock_latency \
        -from [get_clocks wclk] -to [get_clocks rclk$pin]
    set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk$pin]
}
