# tv_logic: timing constraints for the flow and for the flow bench's sign-off timing.
# Times in ns, loads in pF (the sky130_fd_sc_hd Liberty's units). Ports and domains: the logic
# note, section "Ports", and rtl/tv_logic.sv; each choice below is argued in the flow note.

# ---- Clocks --------------------------------------------------------------------------------
# The reference at its highest, 100 MHz (references run 50-100 MHz).
set ref_period 10.0
# The divided line at its fastest, 800 MHz / 8 = 100 MHz. g counts its rises, h its falls.
set div_period 10.0
# One ring period at 880 MHz, the line's range margin over 800 MHz (the count must be exact near
# its target; far from it only its sign counts): the unit of the search count's sample bound
# (q against g and h; the logic note, section "The count"; below).
set ring_period 1.136
# Crossings: the longest a bit may take from its launching flop to the first flop of its
# synchroniser. Half a reference period: every synchroniser sees a change within one cycle of
# its clock, and the bits of a Gray count (early, late: one step a reference period at most)
# arrive well inside one step of each other.
set cross_max 5.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div     -period $div_period [get_ports div]
# early and late clock one 2-bit Gray counter each (tv_lockdet). Each is a pulse of the lock
# window, at most one rising edge a reference period, high from a window's close to the next
# window's opening: clocks of the reference's period.
create_clock -name early   -period $ref_period [get_ports early]
create_clock -name late    -period $ref_period [get_ports late]

# the reference's jitter and the divided line's period steps, with room to spare
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# After the tree is built (the flow sets clock_tree_built), clocks are propagated.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ---- The analog side: drivers and loads ----------------------------------------------------
# Inputs come from the analog blocks' last inverters or from the chip's logic: a kit buf_2's
# drive. Outputs go to one gate of an analog block or the chip's logic plus wire: 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Register port (reference domain) ------------------------------------------------------
# reg_wr, reg_addr, reg_wdata: written by the chip's logic on ref_clk's rise, sampled on the
# next rise (tv_regs). 30 % of the period is the chip's; at least no delay at all (hold).
set reg_in [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 3.0 $reg_in
set_input_delay -clock ref_clk -min 0.0 $reg_in

# ---- Outputs -------------------------------------------------------------------------------
# The analog controls, retimed on ref_clk's fall (tv_seq), mid-way between windows in lock.
# Those that act within a window (injection, the mux's bypass select) are settled 2 ns before
# the next reference rise: ahead of the window's opening (up to 0.45 of an output period, 0.56
# ns at 800 MHz, before it) and of the blocks' own input gates. The pump's bias enable (cp_en)
# keeps that bound, though it rises CP_SETTLE reference cycles or more before any window.
set ctl_win [get_ports {cp_en inj_en bypass}]
set_output_delay -clock ref_clk -max 2.0 $ctl_win
set_output_delay -clock ref_clk -min 0.0 $ctl_win
# The slow settings (the bias's and the ladder's enables, the band's capacitors, the ladder's
# tap and group selects, one-hot) move analog nodes that settle over cycles (the sequencer waits
# 4 cycles after a band change, 16 after a tap change): settled by the next reference rise,
# 0.5 ns for the wire and the block's input gate.
set ctl_slow [get_ports {bias_en b[*] vc_en tsel[*] gsel[*]}]
set_output_delay -clock ref_clk -max 0.5 $ctl_slow
set_output_delay -clock ref_clk -min 0.0 $ctl_slow
# align: from ref_clk's rise (tv_seq); the mux's force flop sets on a ring falling edge while
# the reference is low, so align is settled 1 ns before the reference falls.
set_output_delay -clock ref_clk -clock_fall -max 1.0 [get_ports align]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports align]
# Status and register read to the chip's logic on ref_clk's rise: 30 % of the period is the
# chip's. reg_rdata is a combinational read of reg_addr, so that path gets 4 ns.
set st_out [get_ports {reg_rdata[*] locked lol cal_fail}]
set_output_delay -clock ref_clk -max 3.0 $st_out
set_output_delay -clock ref_clk -min 0.0 $st_out

# ---- Crossings and asynchronous inputs -----------------------------------------------------
# ref_clk, div, early and late are asynchronous: the reference and the ring are phase-locked
# only in lock, and early and late are pulses of the ring's window. Every crossing ends on the
# first flop of a two-flop synchroniser (tv_sync, tv_rst_sync) and carries a level, a Johnson
# or Gray code, or a count read only while still (tv_count). No hold check across domains: the
# synchroniser takes either value. Each crossing keeps a bound on its delay instead (below).
foreach from_clk {ref_clk div early late} {
  foreach to_clk {ref_clk div early late} {
    if { $from_clk ne $to_clk } {
      # a synchroniser takes either value: no hold relation between asynchronous clocks
      set_false_path -hold -from [get_clocks $from_clk] -to [get_clocks $to_clk]
    }
  }
}
# The bound on every crossing between the four clocks: a synchroniser's first flop sees each
# bit within cross_max of its launch.
set_max_delay $cross_max -ignore_clock_latency \
  -from [get_clocks ref_clk] -to [get_clocks {div early late}]
set_max_delay $cross_max -ignore_clock_latency \
  -from [get_clocks {div early late}] -to [get_clocks ref_clk]

# The search count: the reference domain samples q (the divider's Johnson state, straight from
# its port) and the coarse counters g and h (launched by div) at the same reference edges, and
# reads a counter only while it is at least two ring periods from its change, so any two of
# these samples may differ by less than two ring periods. Each is held within 1.5 ring periods
# of the event that moved it (div's or q's pin), counted against the sampling flop's own clock
# with clock latencies and its setup time included; the other half period is the flops'
# aperture.
set count_max [expr {1.5 * $ring_period}]
set_max_delay $count_max -from [get_clocks div] \
  -to [get_pins -of_objects [get_cells {u_count.u_g.s1* u_count.u_h.s1*}] -filter "direction == input && name == D"]
# q is timed from its pin: an input delay of 0 on div, whose edges move its bits
set_input_delay -clock div 0.0 [get_ports {q[*]}]
set_max_delay $count_max -from [get_ports {q[*]}] \
  -to [get_pins -of_objects [get_cells {u_count.u_q.s1*}] -filter "direction == input && name == D"]
# q has no other load; a synchroniser takes either value
set_false_path -hold -from [get_ports {q[*]}]

# The loss-of-reference mask (tv_lor's flag, launched by div's rise) reaches inj_en and lor
# through gates only (no clock in the path). tv_div8 retimes inj_en on q3's rise, which is div's
# own rise, so the mask has a divided period there; the chip's logic synchronises lor. Each keeps
# a crossing's bound from div's pin, with the port's output delay (above) inside it; lor is timed
# from div with none (its consumer is a synchroniser). cp_en, the pump's bias, is not masked: a
# falling-edge flop's output like the other controls.
set_output_delay -clock div 0.0 [get_ports lor]
set_max_delay $cross_max -from [get_clocks div] -to [get_ports {inj_en lor}]
set_false_path -hold -from [get_clocks div] -to [get_ports {inj_en lor}]

# rst_n: asynchronous assertion; release is synchronised in each domain (tv_rst_sync), and the
# lock window's Gray counters are reset from it directly (a release next to a pulse gives a
# dirty cycle at most). Timed from its pin (an input delay of 0 on ref_clk), with a bound: every
# flop's reset pin within cross_max of the port.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay $cross_max -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Derate --------------------------------------------------------------------------------
# 5 % on cells and nets, early and late (the specification's slack rows)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
