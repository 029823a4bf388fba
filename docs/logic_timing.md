# The logic's timing: crestrx_ctrl on the kit's cells, slow and fast corners

`make logic-synth` puts `rtl/*.sv` onto the kit's standard cells (sg13g2_stdcell) and checks that
every line into the lane comes from a flip-flop. `make logic-sta` times that netlist with OpenSTA
at the kit's slow and fast corners against `rtl/sta/crestrx_ctrl.sdc`. Both run in CI
(`.ci/run`, build section). The figures below are for the **synthesised netlist, no placement**:
`make logic-synth` and `make logic-sta` at commit 120d24f, 2026-12-22 05:40 UTC, yosys 0.69, OpenROAD 26Q2, OpenSTA 3.1.0, unless another commit is named (86655d5, of
04:28 UTC, is the RTL before the SS-LMS votes and the register read were registered).

| step | command | files |
|---|---|---|
| synthesis | `yosys -c rtl/sta/synth.tcl` | `build/runs/logic/crestrx_ctrl_yosys.{v,json}`, `synth_stat.txt`, `yosys.log` |
| buffer trees | `openroad -no_init -exit rtl/sta/buffer.tcl` | `build/runs/logic/crestrx_ctrl.v` (what STA times), `buffer.log` |
| port check | `python3 rtl/sta/check_ports.py build/runs/logic/crestrx_ctrl_yosys.json --liberty <typ>` | |
| timing | `python3 rtl/sta/sta_report.py ...` (the `logic-sta` target), which runs `sta rtl/sta/sta.tcl` once a corner | `build/runs/logic/sta_{slow,fast}.log`, `sta.txt` |

## Synthesis (`make logic-synth`)
`rtl/sta/synth.tcl`: `read_slang rtl/*.sv`, `synth -flatten -top crestrx_ctrl`, then the
project's checks (`check -assert`, no latch: `select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_*`),
flip-flops named after their registers (`rename -wire`, as the kit's OpenROAD flow names them; the
SDC finds them so), `dfflibmap` and `abc -liberty -D 3200` on the typical Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`), constants on the kit's tie cells (`hilomap`, `sg13g2_tiehi`
`L_HI` / `sg13g2_tielo` `L_LO`), and `check -assert -mapped`. The cells it never uses are the kit
flow's dont-use list (`/opt/orfs/flow/platforms/ihp-sg13g2/config.mk`, read, not copied):
`sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2`. abc's delay target, 3.2 ns at
typical, is the 6.4 ns word period at slow (the slow Liberty's delays are about twice the
typical's) and clk312's period.

At 120d24f: **7210 cells, 1153 flip-flops, 117,963 um²** (typical Liberty); after the buffer
trees below 8415 cells and 138,899 um² (1205 buffers in 1725 nets). At 86655d5: 7097 cells, 1119 flip-flops (all
`sg13g2_dfrbpq_1`), 115,363 um² (typical Liberty), 47.5 % of it in flip-flops; one `sg13g2_tiehi` (the synchronisers' constant 1), the rest
mostly `o21ai`, `a21oi`, `nand2`, `nor2`, `xnor2`, `xor2`.

**Buffer trees before placement** (`rtl/sta/buffer.tcl`). abc maps with the smallest drive and
buffers no net: rst156_n reaches about 1000 clear pins and the PRBS selects 200 to 300 gates,
each from one flip-flop. Timed so, the reset's recovery came out at −19 ns at slow and says
nothing about the logic. OpenSTA 3.1 takes `set_ideal_network` but it changes no delay (tried),
so the nets are buffered instead: OpenROAD's `repair_design -pre_placement` (the kit flow's
resizer) under the same wire load as the timing: **1162 buffers in 1765 nets, 135,808 um²,
8260 cells** (at 86655d5); clock nets are left alone. At 86655d5 clk156 (div's Q) also fed 112
data pins (crestrx_retime's `if (!div)` selects and div's own toggle), and buffer.tcl put one
`sg13g2_buf_16` (`clk156_tree_root…`) in front of its 968 clock pins as a stand-in for the
clock tree's root, since timed unbuffered those data paths read every clock pin's load (−2.2 ns
at slow). Since commit 120d24f the selects and div's next value come from ph, a clk312
flip-flop that is always div's inverse, so div's Q drives clock pins only and buffer.tcl finds
no clock net with data pins (it keeps the stand-in for one that a change would make).

## The port check
`rtl/sta/check_ports.py` reads yosys's JSON netlist and the Liberty (a flip-flop is a cell with
an `ff` group and the pin is its state; a tie cell's output function is 0 or 1). Every bit of
`ctle, tap1, tap2, dlev, trim_de, trim_do, trim_ee, trim_eo, trim_s, spare_pos, cal, pd_tap2,
pd_err` must be driven straight by a flip-flop's output. A constant bit (a constant or a tie
cell) passes and is printed. Any other driver fails, named with the port bit, the driving cell,
its pin and its input nets: a gate, a latch, an input port, no driver or several.

- 120d24f (and 86655d5): **67 bits of 13 lane ports: 67 from flip-flops, 0 constant: pass.**
- The tree before e5fb3e2 (4cb21d3, synthesised the same way in /tmp) fails on 16 bits, exactly
  the decoded ones: `cal[4:0]` (inv / a21o), `spare_pos[2:0]`, `pd_tap2`, `pd_err` (a21oi),
  `dlev[5:0]` (and2 / nor2b with input `dlev_q[i]`). e5fb3e2 moved them onto flip-flops.

## The constraints (`rtl/sta/crestrx_ctrl.sdc`)
The reasons are in the file's comments. In short:

| statement | value | why |
|---|---|---|
| `create_clock clk312` | 3.2 ns on port clk312 | the lane's ck312 |
| `create_generated_clock clk156` | ÷2 of clk312 at `u_retime.div*/Q` | the toggle flip-flop that makes the word clock; the port clk156 is the same net; generated there, so the two clocks are related and every crossing is timed on their common edges |
| clock uncertainty, same clock | setup 0.15, hold 0.10 ns | before clock-tree synthesis: 0.10 for the skew of the trees still to be built (about 1000 sinks on clk156, 150 on clk312), 0.05 for ck312's jitter; hold is on one edge, so no jitter |
| clock uncertainty, clk312 → clk156 | setup 0.6, hold 0.6 ns | ideal clocks put both edges at one instant; clk156 really lags by div's clock-to-output (0.15 to 0.4 ns) and its own tree; the crossing has 3.2 ns each side |
| clock uncertainty, clk156 → clk312 | setup 0.6, hold 0.1 ns | such paths start only at div's Q (div used as data); the timing starts them at the clock's edge without div's clock-to-output: setup loses it (0.6 covers it), hold gains it (skew only) |
| `set_clock_transition` | 0.15 ns | the ideal clocks' slew at the flip-flops (a tree's leaves in this kit) |
| `set_multicycle_path -hold 1 -start` pair_w / pair_m → word / mon2 | | pair_w / pair_m load only on the clk312 edge where clk156 falls; word / mon2 take them at the next clk156 rise. Setup by default: from that edge (3.2 ns), right. Hold by default: against the clk156 rise on the launch edge (0 ns), an edge on which pair_w never changes. One clk312 period later for the launch puts the hold check on the real edges (below) |
| `set_input_delay 0` + `set_false_path -from rst_n` | | rst_n is asynchronous: it clears rs312 at once and is released only through rs312's two flip-flops |
| `set_false_path` rs312 → rs156's clear pins | | rs156 is the clk156 synchroniser: a release of rst312_n close to a clk156 edge only moves rst156_n by a word cycle. Everything else rst312_n and rst156_n clear is timed (recovery, removal) on its own clock |
| `set_input_delay` d, mon vs clk312 | max 2.0, min 1.0 ns | the lane's output registers load on ckl, 1.61 ns before ck312 rises, and settle 0.12 to 0.19 ns later (cells/wordclk.sch, deser4.sch): d changes 1.70 to 1.81 ns after a ck312 edge. Budget: latest 2.0, earliest 1.0 (0.7 ns below the schematic's 1.70, for the wire, the extraction and the logic's clock tree) |
| `set_input_delay` reg_addr, reg_wdata, reg_we vs clk156 | max 2.0, min 0.2 ns | the register master launches them on clk156: a third of the word period for its clock-to-output and the wire; at least a flip-flop's clock-to-output at fast |
| `set_output_delay` lane lines vs clk156 | max 3.2, min 0 ns | the DACs and switches take the codes without a clock: half the word period for the wire and the settling in the lane; no hold there |
| `set_output_delay` word, prbs_lock, prbs_errors, train_done, train_fail, reg_rdata vs clk156 | max 2.0, min 0 ns | the register master samples them on the next clk156 rise: its setup time and the wire. reg_rdata is a flip-flop since commit 98ba78a (a read's data one clk156 edge after its address; before, it followed reg_addr through the read multiplexer and a read had 6.4 − 2.0 − 2.0 = 2.4 ns) |
| `set_output_delay` + `set_false_path -to clk156` | | the port is the word clock itself; no data check on it |
| `set_driving_cell`, `set_load` | inv_2 (d, mon), buf_2 (the rest); 20 fF an output | deser4's output inverter; about 100 um of wire and a gate |
| `set_timing_derate -early 0.95 -late 1.05` | | on-chip variation. OpenSTA derates cell and net delays with no type given; the Liberty's setup, hold, recovery and removal times are not derated |

There is no setup multicycle and no other false path.

**The lane's d and mon.** ck312 rises in the middle of the 3.2 ns during which d is stable
(cells/wordclk.sch: 1.61 ns after ckl, whose edge moves every deser4's outputs; docs/architecture.md),
so d and mon change about 1.7 ns after a ck312 edge and hold until about 1.5 ns after the next.
The SDC takes that figure with margin (min 1.0 ns, max 2.0 ns). Were d to change just after the
edge (about 0.1 ns), the hold check on `u_retime.d_q` would sit at 0 ns before the clock tree
(−0.001 ns at fast, tried) and need hold buffers.

## Wire load
The kit's Liberty has wire-load models (`0_1k` ... `500k`), `default_wire_load "1k"`,
`default_wire_load_mode top` and a selection by area (`4_metls_routing`). OpenSTA applies none
unless told (a net then carries its pins' capacitance only), and it doesn't select by area. The
STA (`rtl/sta/sta.tcl`) and the buffering set **the Liberty's default model, `1k`, mode `top`**
(fanout 1: 9.9 units of 0.2 fF, 2.0 fF; fanout 5: 11.9 fF; fanout 20: 43 fF). The area selection
would pick `30k` (63,504 to 190,512 um²), 2.6 to 3.6 times the wire per net.

Why 1k: a trial placement of the same netlist (OpenROAD global placement at 55 % utilisation,
the kit platform's signal wire RC 2.07 ohm/um and 0.173 fF/um, `estimate_parasitics
-placement`, no resizing; on the tree of this session before the checker's final form) against
the wire-load models, setup slack at slow (ns):

| nets timed with | chk.errors | lms.tap2 | lms.tap1 | seq.st | reg_rdata | chk.exp_q | chk.nmiss | chk.f_all |
|---|---|---|---|---|---|---|---|---|
| no wire | 1.94 | 1.00 | 1.23 | 3.39 | 0.52 | 4.16 | 3.63 | 3.86 |
| `0_5k` | 1.51 | 0.50 | 0.73 | 3.06 | 0.30 | 3.97 | 3.36 | 3.70 |
| **`1k`** | 0.79 | −0.31 | −0.07 | 2.53 | −0.03 | 3.66 | 2.91 | 3.44 |
| `30k` | −1.22 | −2.64 | −2.43 | 0.99 | −1.02 | 2.70 | 1.61 | 2.57 |
| placed | 1.36 | 0.28 | 0.74 | 2.44 | 0.07 | 2.76 | 2.93 | 2.65 |

Against the placement, `1k` is 0.6 to 0.8 ns pessimistic on the deepest logic (chk.errors,
lms.tap1, lms.tap2) and within 0.1 ns on seq.st, reg_rdata and chk.nmiss. It is 0.8 to 0.9 ns
optimistic on exp_q and f_all, whose nets run along the 64-bit buses. `30k` is 1.1 to 3.2 ns
pessimistic on all but those two, and no wire is optimistic everywhere. These figures are
pre-placement estimates, not a placed timing.

## The timing (`make logic-sta`)
`rtl/sta/sta_report.py` runs `rtl/sta/sta.tcl` once a corner, reads each log and prints:

```
logic-sta: build/runs/logic/crestrx_ctrl.v: synthesised netlist, no placement; 8415 cells, 138899 um2
logic-sta: wire load: the Liberty's model 1k (mode top); SDC rtl/sta/crestrx_ctrl.sdc
logic-sta: derate: set_timing_derate -early 0.9500; set_timing_derate -late 1.0500
setup_slack_slow_ns = 0.879
hold_slack_slow_ns = 0.219
setup_slack_fast_ns = 0.988
hold_slack_fast_ns = 0.045
unconstrained_endpoints_slow = 0
worst setup path at slow:    0.879  clk312       d[0] -> u_retime.d_q[0]$_DFF_PN0_/D
worst hold path at slow:     0.219  clk156       u_retime.rs156[0]$_DFF_PN0_/Q -> u_retime.rs156[1]$_DFF_PN0_/D
crossing setup check at slow: launch clk312 rise 3.200 ns, capture clk156 rise 6.400 ns (+3.200 ns)
crossing hold check at slow: launch clk312 rise 0.000 ns, capture clk156 rise -3.200 ns (-3.200 ns)
unconstrained_endpoints_fast = 0
worst setup path at fast:    0.988  clk312       d[0] -> u_retime.d_q[0]$_DFF_PN0_/D
worst hold path at fast:     0.045  clk156       u_retime.rs156[0]$_DFF_PN0_/Q -> u_retime.rs156[1]$_DFF_PN0_/D
crossing setup check at fast: launch clk312 rise 3.200 ns, capture clk156 rise 6.400 ns (+3.200 ns)
crossing hold check at fast: launch clk312 rise 0.000 ns, capture clk156 rise -3.200 ns (-3.200 ns)
logic-sta: pass
```

"Setup" includes recovery and "hold" includes removal (OpenSTA's max and min checks). Lists of
the worst 10 of each follow in its output. It fails on:
- a negative slack;
- an unconstrained endpoint, from `check_setup -verbose`. `report_checks -unconstrained` only
  adds such paths to a report and gives no count. Any other `check_setup` warning fails too: an
  input or output without a delay, an unclocked flip-flop, a loop;
- a warning while the SDC is read (a pattern that matched nothing);
- no derate in force, read back with `write_sdc`;
- crossing checks on other edges than capture − launch = +3.2 ns (setup) and −3.2 ns (hold);
- a missing Liberty, netlist or SDC, or a netlist older than `rtl/*.sv`, the synthesis scripts or
  the SDC;
- a log it can't read: a part missing, a number that is not one, an OpenSTA error, the two
  readings of a worst slack (report_worst_slack and the path report) apart by more than 1.5 ps.

tests/test_logic_sta.py checks this on a tiny netlist of two of the kit's flip-flops through four
cells at slow. At 4.0 ns the setup slack is 3.216 ns and the hold slack 0.147 ns; at 5.0 ns,
4.216 and 0.147: one ns of period moves setup by 1.000 ns and hold not at all. The setup check
is made from the clock's edge at 0 to the next at 4.0 ns and the hold check on the edge at 0.
`set_multicycle_path -hold 1 -start` moves the hold check to capture − launch = −4.0 ns. The
tests also cover a negative slack, an unconstrained endpoint, an SDC pattern that matches
nothing, missing and stale inputs, and garbled logs.

**The crossing's edges.** pair_w / pair_m → word / mon2: setup from the clk312 edge at 3.2 ns
(the one where clk156 falls, on which pair_w is loaded) to the clk156 rise at 6.4 ns. Hold from
the clk312 edge at 0 to the clk156 rise one clk312 period before it, −3.2 ns: data launched on a
clk156-falling edge against the clk156 rise that came before it, the real margin. Slack: setup
2.05 ns at slow, hold 2.95 ns at slow and 2.76 ns at fast.

**The problems of the trial on an older tree:**
- word's paths into the word-clock logic are whole word periods: word is a clk156 flip-flop.
- the PRBS checker's count: pipelined (below), worst slack 1.40 ns at slow at 86655d5; its error
  count is the word clock's worst register-to-register path at 120d24f, 1.72 ns at slow.
- hold on word's paths at fast: the multicycle statement puts the check on the edges above,
  2.76 ns at fast.
- reset release: recovery from rst312_n 2.00 ns at slow (the worst recovery); removal 0.65 /
  0.22 ns at slow / fast.

**At 120d24f nothing fails.** The worst setup at both corners is the lane's d into its capture
flip-flop (the input budget of 2.0 ns: 0.879 ns at slow, 0.988 at fast); the worst hold is the
reset synchronisers' second flip-flop (0.219 ns at slow, 0.045 at fast). The
word clock's register-to-register paths have at least 1.72 ns at slow (u_chk.errors) and 2.36 at
fast, the lane lines at their ports 2.58 / 2.83 ns (`report_checks -group_path_count` on the same
netlist, SDC and wire load, 2026-12-22). Pre-placement figures near zero are not more precise than
0.1 to 0.2 ns: the same paths moved by that much from one synthesis of this session to the next.

**What failed at 86655d5, and what was done: 16 endpoints at slow, all setup; none at fast.**

| slack at slow (ns) | start → end | file | cause, and the change (commit 98ba78a) |
|---|---|---|---|
| −0.187, −0.184 | u_retime.word[30] → u_lms.tap2[4], tap2[5] | crestrx_sslms.sv | the four samples' votes, the accumulator and its ±K compare, and the code's step in one word cycle: the votes (and the correlation counts) are now registered one stage before the accumulators |
| −0.096, −0.093, −0.093 | reg_addr[2] → reg_rdata[8], [6], [7] | crestrx_regs.sv | the combinational read (12 cells from reg_addr to the port) had 2.4 ns of the period: reg_rdata is now a flip-flop, a read's data one clk156 edge after its address |
| −0.064, −0.063, −0.063 | u_retime.word[29] → u_lms.tap1[5], [3], [4] | crestrx_sslms.sv | as tap2 |
| −0.032, −0.019 | u_retime.word[29] → u_lms.pn_t1[1], [0] | crestrx_sslms.sv | as tap2 |
| −0.024 ×3 | u_retime.word[29] → u_lms.tap1[0], [1], [2] | crestrx_sslms.sv | as tap2 |
| −0.002 ×3 | reg_addr[2] → reg_rdata[12], [13], [15] | crestrx_regs.sv | as reg_rdata above |

At 86655d5 the nearest to failing was div's own toggle at fast (div → div, hold +0.031 ns): that
check started at div's Q, on the clock network, and left out div's clock-to-output. With div's
next value taken from ph (120d24f) that path is gone: ph → div is an ordinary clk312 path.

## What this does not cover
- **No placement, no clock tree, no routing**: the routed flow comes later (it is to read the
  same SDC; after clock-tree synthesis the uncertainty's skew share should go). The wire
  capacitance is the Liberty's 1k model. The buffer trees are
  OpenROAD's pre-placement guesses, not the flow's, and no gate is sized for timing.
- Corners: the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty only. The typical Liberty
  maps the netlist but is not timed. No on-chip variation beyond the 5 % derate.
- The lane side of the interfaces is budgets (the table above), not a timing of the lane's own
  circuits against the logic's netlist.
- The fanout repair uses `repair_design -pre_placement`; its area (+17 %) is an estimate for
  the flow's.
