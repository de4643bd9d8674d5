set ref_period 8.0

# shortest fb period, 29 cycles of the 3.84 GHz fabric clock, and its least high time
set fb_period [expr {29 / 3.84}]
set fb_high 3.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host word and enables, taken through the host synchroniser
set host_inputs [get_ports {enable standby chan_int[*] chan_frac[*]}]
set_input_delay -clock ref_clk -max [expr {$ref_period / 2}] $host_inputs
set_input_delay -clock ref_clk -min 0 $host_inputs

# power-on reset
set_input_delay -clock ref_clk -max [expr {$ref_period / 2}] [get_ports por]
set_input_delay -clock ref_clk -min 0 [get_ports por]

# refdiv4 toggles on the reference edge
set_input_delay -clock ref_clk -max 2.0 [get_ports tog]
set_input_delay -clock ref_clk -min 0 [get_ports tog]

# The sampler decision changes at least 4 ns after the reference edge (bbpd_retime), and at most
# 4.35 ns after it plus the DTC delay (0.97 ns at slow, code 127) by which ref trails fb in lock.
set_input_delay -clock fb -max 5.4 [get_ports bbpd_q]
set_input_delay -clock fb -min 4.0 [get_ports bbpd_q]

# controls to the analog blocks, settled within half a reference period
set ref_outputs [get_ports {band[*] icp[*] park cp_hiz iso preset mmd_restart refdiv_rst
                            gate_en gate_rst locked cal_fail ready}]
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# trim and the loss flag leave fb registers, and the loss flag also masks four of the controls
set fb_outputs [get_ports {trim[*] ref_lost}]
set_output_delay -clock fb -max [expr {$ref_period / 2}] $fb_outputs
set_output_delay -clock fb -min 0 $fb_outputs
set masked_outputs [get_ports {cp_hiz gate_en locked ready}]
set_output_delay -clock fb -max [expr {$ref_period / 2}] -add_delay $masked_outputs
set_output_delay -clock fb -min 0 -add_delay $masked_outputs

# each launch clock of the masked controls is held to its own output delay
set_false_path -from [get_clocks fb] -through $masked_outputs -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -through $masked_outputs -to [get_clocks fb]

# The DTC loads its code register on the fall of its own output, 184 ps (code 0, fast) to 369 ps
# (code 0, slow) after fb falls. Its master-slave latch is taken to need 0.2 ns of setup.
set dtc_delay_min 0.184
set dtc_delay_max 0.369
set dtc_setup 0.2
set_output_delay -clock fb -clock_fall -max [expr {$dtc_setup - $dtc_delay_min}] [get_ports {dtc_code[*]}]
set_output_delay -clock fb -clock_fall -min [expr {-$dtc_delay_max}] [get_ports {dtc_code[*]}]

# The MMD reads P1 and P0 for the division that starts on an fb rise while its second cell's
# modulus output is high, at the earliest 4.18 ns after that rise (mmd deck at 3.84 GHz, slow).
set ratio_settle 4.0
set_output_delay -clock fb -max [expr {$fb_period - $ratio_settle}] [get_ports {ratio_sel[*]}]
set_output_delay -clock fb -min 0 [get_ports {ratio_sel[*]}]

# Synchroniser first stages take one period of their own clock from the other domain, with no
# hold check, because their data is asynchronous to them by design.
set fb_side_sync [get_cells {band_search.window_sync.meta* swap_sync.meta* lms.run_sync.meta* watchdog.toggle_sync.meta*}]
set ref_side_sync [get_cells {fb_monitor.gray_sync.meta* sequencer.status_sync.meta*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to $fb_side_sync
set_false_path -hold -from [get_clocks ref_clk] -to $fb_side_sync
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks fb] -to $ref_side_sync
set_false_path -hold -from [get_clocks fb] -to $ref_side_sync

# The reference side reads the search count READ_WAIT periods after closing the window, once
# the count has stopped, so the count is quasi-static there.
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks fb] -to [get_cells {band_search.count_read*}]
set_false_path -hold -from [get_clocks fb] -to [get_cells {band_search.count_read*}]

# The channel word is loaded in idle while the MMD is held in restart, and the offset word
# changes only with the state, two fb edges before the swap synchroniser selects it.
set channel_word [get_cells {sequencer.int30* sequencer.frac*}]
set_max_delay $fb_period -ignore_clock_latency -from $channel_word -to [get_clocks fb]
set_false_path -hold -from $channel_word -to [get_clocks fb]

# fb_hold releases the watchdog's reset with the MMD restart, a whole division before fb rises
set watchdog_cells [get_cells {watchdog.*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to $watchdog_cells
set_false_path -hold -from [get_clocks ref_clk] -to $watchdog_cells

# por is released to the fb side through its own reset synchroniser
set_max_delay $fb_period -ignore_clock_latency -from [get_ports por] -to [get_cells {fb_reset_sync.*}]
set_false_path -hold -from [get_ports por] -to [get_cells {fb_reset_sync.*}]
