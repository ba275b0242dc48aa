# =============================================================================
# mitrel_ctrl.sdc  Clocks, ports and crossings of the Mitrel logic
# =============================================================================

# Times in ps, loads in fF

current_design mitrel_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# div_clk is taken at 9 GHz over ratio 20, the fastest probe any divider block
# must follow, which covers 5.0 GHz over ratio 12
set ref_period  4000
set div_period  2222
set port_share  0.2

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ref_inputs  [get_ports {rst_n reg_we reg_addr* reg_wdata* mon_hi mon_lo}]
set ref_outputs [get_ports {reg_rdata* en_* coarse* band* fine* trim* preset* strobe
                             locked cal_done fail recal}]
set div_outputs [get_ports {m[*] s[*]}]

set_input_delay  [expr {$ref_period * $port_share}] -clock ref_clk $ref_inputs
set_output_delay [expr {$ref_period * $port_share}] -clock ref_clk $ref_outputs
set_output_delay [expr {$div_period * $port_share}] -clock div_clk $div_outputs

# rst_n releases the div_clk flops only through their own reset synchronisers
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# The clocks are unrelated, and OpenSTA finds no common period for 4000 and
# 2222 ps, so a crossing timed as synchronous gets a 2 ps setup requirement.
# -allow_paths keeps the crossings timed, because plain asynchronous groups
# would also drop the max delays below.
set_clock_groups -asynchronous -allow_paths -group ref_clk -group div_clk
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# handshake into div_clk: settings word, request and modulator enable
set_max_delay $div_period -ignore_clock_latency \
    -from [get_cells {settings_crossing.shadow*}] \
    -to   [get_cells {settings_crossing.data_out*}]
set_max_delay $div_period -ignore_clock_latency \
    -from [get_clocks ref_clk] \
    -to   [get_cells {settings_crossing.request_flops.meta* modulator_reset.meta*}]

# acknowledge and Gray snapshot into ref_clk
set_max_delay $ref_period -ignore_clock_latency \
    -from [get_clocks div_clk] \
    -to   [get_cells {settings_crossing.acknowledge_flops.meta* divided_count.gray_sync_flops.meta*}]
