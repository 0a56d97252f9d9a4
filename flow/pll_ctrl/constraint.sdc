# ==============================================================================
# constraint.sdc: pll_ctrl clocks, ports and crossings (ps, fF)
# ==============================================================================

# ------------------------------------------------------------------------------
# clocks
# ------------------------------------------------------------------------------
# In lock, fb_clk reaches the block through the feedback clock tree, about
# 50 ps after ref_clk. Every crossing between the two is an exception below,
# so the offset sets only the phase of fb-launched outputs against ref_clk.
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
create_clock -name fb_clk  -period 2500 -waveform {50 1300} [get_ports fb_clk]

# The bus clock is taken at 100 MHz, a usual APB rate for a peripheral block.
# The register side and both handshakes count cycles, so a slower bus changes
# no result.
create_clock -name pclk    -period 10000 [get_ports pclk]

set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
set bus_inputs     [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs    [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {bias_en pfd_en preset hold fup fdn div_rst band[*] icp[*] nsel[*] locked cal_fail}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# presetn comes from the bus reset, released on pclk like the APB signals
set_input_delay  -clock pclk -max 3000 [concat $bus_inputs [get_ports presetn]]
set_input_delay  -clock pclk -min 0    [concat $bus_inputs [get_ports presetn]]
set_output_delay -clock pclk -max 3000 $bus_outputs
set_output_delay -clock pclk -min 0    $bus_outputs

set_output_delay -clock ref_clk -max 500 $analog_outputs
set_output_delay -clock ref_clk -min 0   $analog_outputs

# ------------------------------------------------------------------------------
# resets
# ------------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through the reset synchronisers.
set_false_path -from [get_ports rst_n]

# presetn reaches the reference domain only through its reset synchronisers.
set_false_path -from [get_ports presetn] -to [get_pins {u_bus_ready_sync.*/RESETN u_link_ref_reset.*/RESETN}]

# The fb reset synchroniser takes the reference domain's reset asynchronously.
set_false_path -from [get_clocks ref_clk] -to [get_pins {u_fb_monitor.u_reset_sync.*/RESETN}]

# ------------------------------------------------------------------------------
# asynchronous inputs
# ------------------------------------------------------------------------------
# wide is launched on the feedback edge in the PFD and enters a synchroniser.
set_max_delay -ignore_clock_latency 300 -from [get_ports wide] -to [get_pins {u_ref_flag_sync.meta*/D}]
set_false_path -hold -from [get_ports wide]

# DN is sampled on the falling edge of fb, half a cycle from its edges in lock.
set_max_delay -ignore_clock_latency 300 -from [get_ports dn]
set_false_path -hold -from [get_ports dn]

# ------------------------------------------------------------------------------
# crossings into synchronisers
# ------------------------------------------------------------------------------
# Each bound keeps the first flop's resolution time and the Gray count's bit
# skew well inside the destination cycle.
set fb_sync_inputs  [get_pins {u_fb_monitor.u_tick_sync.meta*/D u_fb_monitor.u_control_sync.meta*/D}]
set ref_sync_inputs [get_pins {u_ref_flag_sync.meta*/D u_count_sync.u_gray_sync.meta*/D}]

# ref tick, arm and acknowledge into the fb domain
set_max_delay -ignore_clock_latency 500 -from [get_clocks ref_clk] -to $fb_sync_inputs
set_false_path -hold -from [get_clocks ref_clk] -to $fb_sync_inputs

# fb flags and Gray count into the reference domain
set_max_delay -ignore_clock_latency 500 -from [get_clocks fb_clk] -to $ref_sync_inputs
set_false_path -hold -from [get_clocks fb_clk] -to $ref_sync_inputs

# handshake requests and acknowledges, bus to reference and back
set ref_handshake_syncs [get_pins {u_config_handshake.u_request_sync.meta*/D u_status_handshake.u_acknowledge_sync.meta*/D}]
set bus_handshake_syncs [get_pins {u_status_handshake.u_request_sync.meta*/D u_config_handshake.u_acknowledge_sync.meta*/D}]
set_max_delay -ignore_clock_latency 500 -from [get_clocks pclk] -to $ref_handshake_syncs
set_false_path -hold -from [get_clocks pclk] -to $ref_handshake_syncs
set_max_delay -ignore_clock_latency 500 -from [get_clocks ref_clk] -to $bus_handshake_syncs
set_false_path -hold -from [get_clocks ref_clk] -to $bus_handshake_syncs

# ------------------------------------------------------------------------------
# handshake data
# ------------------------------------------------------------------------------
# The held word is steady for two destination cycles before the synchronised
# request lets the destination take it.
# The exceptions start from the source clock alone, so that the destination's
# own enable paths into these flops keep their setup and hold checks.
set config_words [get_pins {u_config_handshake.dst_data*/D}]
set status_words [get_pins {u_status_handshake.dst_data*/D}]
set_max_delay -ignore_clock_latency 2500 -from [get_clocks pclk] -to $config_words
set_false_path -hold -from [get_clocks pclk] -to $config_words
set_max_delay -ignore_clock_latency 2500 -from [get_clocks ref_clk] -to $status_words
set_false_path -hold -from [get_clocks ref_clk] -to $status_words
