# Clocks
create_clock -name ckref -period 10.0 [get_ports ckref]
create_clock -name ckdiv -period 8.846 -waveform {0 3.538} [get_ports ckdiv]

# ckdiv's duty (42 to 52 %) is timed at 40 to 60 %: the waveform gives rise-to-fall paths 40 % of
# the period, and this uncertainty gives fall-to-rise paths (early_q into the loop, d to the DTC)
# the same 40 % in place of 60.
set_clock_uncertainty -setup 1.769 -fall_from [get_clocks ckdiv] -rise_to [get_clocks ckdiv]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_max_fanout 8 [current_design]

# Port drive and load
set data_inputs [get_ports {early k[*] rst_n wr addr[*] wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Port budgets, from the clocks' mean arrival once the tree is built
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival ckref]
set at_div [at_mean_arrival ckdiv]

# the register port, written from the transceiver's control block beside it: 20 % of ckref
set_input_delay {*}$at_ref -max 2.0 [get_ports {wr addr[*] wdata[*]}]
set_input_delay {*}$at_ref -min 0.0 [get_ports {wr addr[*] wdata[*]}]
set_output_delay {*}$at_ref -max 2.0 [get_ports {rdata[*]}]
set_output_delay {*}$at_ref -min 0.0 [get_ports {rdata[*]}]

# reset, released on ckref by the chip's reset block: 20 % of ckref
set_input_delay {*}$at_ref -max 2.0 [get_ports rst_n]
set_input_delay {*}$at_ref -min 0.0 [get_ports rst_n]

# bandcnt's count: 20 % of ckref
set_input_delay {*}$at_ref -max 2.0 [get_ports {k[*]}]
set_input_delay {*}$at_ref -min 0.0 [get_ports {k[*]}]

# The band search reads k only after cnt_en has been low for three ckref cycles, so k has been
# still for at least two cycles at the edge that takes it or the band decided from it.
set_multicycle_path 2 -setup -from [get_ports {k[*]}]
set_multicycle_path 1 -hold -from [get_ports {k[*]}]

# the band, fine-search and enable controls to the DCO and bandcnt: 20 % of ckref
set_output_delay {*}$at_ref -max 2.0 [get_ports {c[*] cnt_en bias_en dco_en lock}]
set_output_delay {*}$at_ref -min 0.0 [get_ports {c[*] cnt_en bias_en dco_en lock}]

# the sampler's latch resolves just after ckdiv's rise in lock: 20 % of ckdiv, captured on its fall
set_input_delay {*}$at_div -max 1.769 [get_ports early]
set_input_delay {*}$at_div -min 0.0 [get_ports early]

# the fine word to the DCO and the modulus to the divider: 20 % of ckdiv
set_output_delay {*}$at_div -max 1.769 [get_ports {f[*] p[*]}]
set_output_delay {*}$at_div -min 0.0 [get_ports {f[*] p[*]}]

# the DTC code, loaded on ckdiv's fall, must settle before the delayed reference edge near the
# next rise: 20 % of ckdiv
set_output_delay {*}$at_div -max 1.769 [get_ports {d[*]}]
set_output_delay {*}$at_div -min 0.0 [get_ports {d[*]}]

# Crossings between ckref and ckdiv (asynchronous)

# Two-flop synchronisers: the first stage within one period of its own clock. Hold is not
# checked because the two clocks have no phase relation.
set sync_to_div [get_cells {cq_s1* rq_s1* u_gear.fixed_s1*}]
set sync_to_ref [get_cells {locked_s1* lol_s1* sat_s1* ack_s1* tracking_s1* cack_s1* cal_s1*}]
set_max_delay 8.846 -ignore_clock_latency -from [get_clocks ckref] -to $sync_to_div
set_false_path -hold -from [get_clocks ckref] -to $sync_to_div
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ckdiv] -to $sync_to_ref
set_false_path -hold -from [get_clocks ckdiv] -to $sync_to_ref

# The reset's release into ckdiv's reset synchronisers, from rst_n and seq's loop_run
set reset_sync_div [get_pins -of_objects [get_cells {u_rst_div.* u_rst_loop.*}] -filter "direction == input && name == RESET_B"]
set_max_delay 8.846 -ignore_clock_latency -from [get_clocks ckref] -to $reset_sync_div
set_false_path -hold -from [get_clocks ckref] -to $reset_sync_div

# The reference count in Gray code: it changes on ckref's fall, half a reference period from
# where ckdiv samples it in lock, so it is held to 4 ns to be settled there.
set_max_delay 4.0 -ignore_clock_latency -from [get_cells {u_det.g_ref*}] -to [get_cells {u_det.g_s1*}]
set_false_path -hold -from [get_cells {u_det.g_ref*}] -to [get_cells {u_det.g_s1*}]

# Words held across a toggle handshake (register words, the hop's frac): taken whole, within
# one ckdiv period
set held_words [get_cells {u_regs.cfg_data* u_regs.cfg_index* u_seq.frac_hop*}]
set_max_delay 8.846 -ignore_clock_latency -from $held_words -to [get_clocks ckdiv]
set_false_path -hold -from $held_words -to [get_clocks ckdiv]

# The band search's fine preset changes only while the loop's ckdiv registers are held in reset,
# and the filter first reads it at the edge after the loop's reset synchroniser lets go, two ckdiv
# edges on: two ckdiv periods.
set fine_preset [get_cells {u_search.fine_preset*}]
set_max_delay 17.692 -ignore_clock_latency -from $fine_preset -to [get_clocks ckdiv]
set_false_path -hold -from $fine_preset -to [get_clocks ckdiv]
