# crestrx_ctrl: timing constraints (SDC) of the lane's logic, rtl/*.sv.
# Used by `make logic-sta` (OpenSTA on the synthesised netlist, rtl/sta/sta.tcl) and meant for the
# routed flow later. Instance names are those of the synthesis (rtl/sta/synth.tcl): the design is
# flattened with "." between levels and every flip-flop is named after the register it holds
# (yosys `rename -wire`, as the kit's OpenROAD flow names them), e.g. u_retime.div$_DFF_PN0_; the
# patterns below leave out the suffix. docs/logic_timing.md explains each statement.
# Times in ns, capacitances in pF (the kit's Liberty units).

# ---- clocks ----
# clk312 is the lane's ck312 (312.5 MHz, one 32-bit word of d a period).
create_clock -name clk312 -period 3.2 [get_ports clk312]

# clk156, the word clock, is clk312 divided by 2 in crestrx_retime's toggle flip-flop div; the
# port clk156 is the same net. It is generated at div's Q, so the two clocks are related (every
# path between them is timed on their common edges) and clk156 rises on the clk312 edges on which
# div goes high.
create_generated_clock -name clk156 -source [get_ports clk312] -divide_by 2 \
    [get_pins {u_retime.div*/Q}]

# Before clock-tree synthesis both clocks are ideal. Uncertainty (setup): 0.10 ns for the skew
# of the clock trees still to be built (about 1000 sinks on clk156, 150 on clk312) and 0.05 ns
# for ck312's cycle-to-cycle jitter (a divider of the lane's 1.25 GHz CMOS clock, cells/wordclk.sch).
# Hold checks a launch and a capture on the same edge, so the jitter drops out: 0.10 ns of skew.
set_clock_uncertainty -setup 0.15 [get_clocks {clk312 clk156}]
set_clock_uncertainty -hold  0.10 [get_clocks {clk312 clk156}]
# Between the two clocks the skew is larger: clk156 leaves div's Q a clock-to-output after
# clk312's edge (0.15 to 0.4 ns, fast to slow: the kit's dfrbpq_1 into a tree's first buffer)
# and has its own tree, but ideal clocks put both edges at the same instant. clk312 to clk156
# (pair_w / pair_m into word / mon2, the reset synchronisers): 0.6 ns covers that lag for setup
# and for hold (the crossing has 3.2 ns on each side, below). clk156 to clk312: no path today
# (crestrx_retime's selects and div's next value come from ph, a clk312 flip-flop, so div's Q
# drives clock pins only); a path a change adds there would start on the clock net without div's
# clock-to-output, which 0.6 ns covers for setup; for hold that missing delay is margin, so hold
# keeps the skew term alone.
set_clock_uncertainty -setup 0.6 -from [get_clocks clk312] -to [get_clocks clk156]
set_clock_uncertainty -hold  0.6 -from [get_clocks clk312] -to [get_clocks clk156]
set_clock_uncertainty -setup 0.6 -from [get_clocks clk156] -to [get_clocks clk312]
set_clock_uncertainty -hold  0.1 -from [get_clocks clk156] -to [get_clocks clk312]
# The ideal clocks' slew at the flip-flops: the lane's clocks rise in 40 to 68 ps (ckl, 20-80 %,
# cells/wordclk.sch), the leaves of a clock tree in this kit in about 0.15 ns: 0.15 ns.
set_clock_transition 0.15 [get_clocks {clk312 clk156}]

# ---- the 2:1 crossing, clk312 to clk156 ----
# crestrx_retime loads pair_w / pair_m (clk312 flip-flops) only on the clk312 edge where clk156
# falls, and word / mon2 (clk156 flip-flops) take them on the next rising edge of clk156, one
# clk312 period later. Setup, by default, is checked from the clk312 edge before that rise (3.2
# ns), which is the edge they are loaded on: right as it is. Hold, by default, is checked
# against the clk156 rise on the same clk312 edge as the launch (0 ns), but pair_w / pair_m never
# change on that edge: the nearest edge they change on is one clk312 period after the clk156
# rise that last took them. -hold 1 -start moves the hold check's launch one clk312 period
# later: the hold check is then from the clk312 edge where clk156 falls to the clk156 rise one
# clk312 period before it (-3.2 ns), the real margin (make logic-sta checks the edges).
set_multicycle_path -hold 1 -start \
    -from [get_cells {u_retime.pair_w* u_retime.pair_m*}] \
    -to   [get_cells {u_retime.word* u_retime.mon2*}]

# ---- reset ----
# rst_n is asynchronous: it clears the clk312 synchroniser rs312 at once, and its release
# reaches the logic only through rs312's two flip-flops (rst312_n), whose own clk312 timing is
# checked. Its paths into rs312's clear pins have no clock to be timed against.
set_input_delay 0.0 -clock clk312 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# rs156, the clk156 synchroniser, is cleared by rst312_n (a clk312 signal) and releases
# rst156_n through its own two clk156 flip-flops; a release of rst312_n close to a clk156 edge
# only moves rst156_n's release by one word cycle. Its clear pins are therefore not timed;
# everything that rst312_n and rst156_n clear elsewhere is (recovery and removal on their own
# clock, clk312's flip-flops on rst312_n, clk156's on rst156_n).
set_false_path -from [get_cells {u_retime.rs312*}] -to [get_pins {u_retime.rs156*/RESET_B}]

# ---- inputs ----
# d[31:0] and mon[4:0]: the lane changes them after a rising edge of ck312 and holds them past
# the next. Its output registers (deser4's, the monitors') load on ckl, which rises 1.61 to
# 1.62 ns before ck312 (ck312 = not ckl), and their outputs settle 0.12 to 0.19 ns after ckl
# (cells/wordclk.sch, cells/deser4.sch, schematic, tt / slow / fast): d changes 1.70 to 1.81 ns
# after a ck312 edge and holds until 1.70 ns after the next ("ck312 rises in the middle of the
# 3.2 ns during which d is stable", docs/architecture.md). Budget: the latest change 2.0 ns
# (0.2 ns for the wire and the extraction), the earliest 1.0 ns (0.7 ns below the schematic's
# 1.70, for the same and for the logic's clock tree, whose delay adds to every hold check here
# once it is built).
set_input_delay -max 2.0 -clock clk312 [get_ports {d[*] mon[*]}]
set_input_delay -min 1.0 -clock clk312 [get_ports {d[*] mon[*]}]
# The lane's output stage: deser4's output inverter, N 0.8 / P 1.6 um (about the kit's inv_2).
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {d[*] mon[*]}]
# The register port's master runs on clk156 and launches reg_addr, reg_wdata and reg_we on its
# rising edge: at most 2.0 ns (its clock-to-output and the wire, a third of the word period), at
# least 0.2 ns (a flip-flop's clock-to-output at the fast corner, about 0.15 ns for the kit's
# dfrbpq_1, and the wire).
set_input_delay -max 2.0 -clock clk156 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -min 0.2 -clock clk156 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]

# ---- outputs ----
# The lane lines (codes, spare_pos, cal, pd_*) go to the lane's DACs and switches, which take
# them without a clock; the logic keeps half the word period for itself (a flip-flop's
# clock-to-output: every line comes from a flip-flop, make logic-synth checks it) and leaves
# 3.2 ns for the wire across and the lines' settling in the lane. No hold at the lane: 0.
set lane_lines [get_ports {ctle[*] tap1[*] tap2[*] dlev[*] trim_de[*] trim_do[*] trim_ee[*] \
    trim_eo[*] trim_s[*] spare_pos[*] cal[*] pd_tap2 pd_err}]
set_output_delay -max 3.2 -clock clk156 $lane_lines
set_output_delay -min 0.0 -clock clk156 $lane_lines
# word, the status outputs and reg_rdata go to the register port's master, which samples them on
# the next rising edge of clk156: 2.0 ns for its setup time and the wire (as its inputs). reg_rdata
# is a flip-flop (crestrx_regs: a read's data one clk156 edge after its address), so reg_addr has
# 6.4 - 2.0 ns to the read flip-flop and the flip-flop 6.4 - 2.0 ns to the master. Hold at the
# master: its flip-flop's hold time, about 0 in the kit's Liberty.
set host_outputs [get_ports {word[*] prbs_lock prbs_errors[*] train_done train_fail reg_rdata[*]}]
set_output_delay -max 2.0 -clock clk156 $host_outputs
set_output_delay -min 0.0 -clock clk156 $host_outputs
# Every output drives about 100 um of wire (0.1 to 0.2 fF/um) and a gate or two: 20 fF.
set_load 0.02 [all_outputs]
# The port clk156 is the word clock itself (the master takes it as its clock): no data is
# checked on it. Its output delay only states that, and the false path keeps it out of the checks.
set_output_delay 0.0 -clock clk156 [get_ports clk156]
set_false_path -to [get_ports clk156]

# ---- derate ----
# On-chip variation: every cell and net delay taken 5 % shorter on the early paths and 5 %
# longer on the late ones, on top of the corner's Liberty (with no type given, OpenSTA derates
# cell and net delays; the Liberty's setup, hold, recovery and removal times stay as they are).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
