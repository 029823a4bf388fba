# crestrx

crestrx is a 10 Gb/s NRZ backplane receiver lane for IHP SG13G2: pad to a 32-bit CMOS word at
312.5 MHz on transistors, and to a 64-bit word at 156.25 MHz through the logic's 2:1 retime. The
data path is HBT CML at 2.5 V; bias, trims and control are 1.2 V CMOS; both ±5 %, 0 to 100 °C.
Its slicers' offsets are to be calibrated in the background at the common mode each slicer
really sees: a spare slicer takes over one position in rotation, and the freed one is shorted at
a replica of its summer's common mode and auto-zeroed there.

```
 rxp ─┤pad+ESD├─┐                   ┌─ dfe_sum e ─┬─ lat_in ─ D_e ─ L2 ─┬─ tap 2 (e) ─┐
               ├─ rx_term ─ ctle ───┤             ├─ lat_in ─ E_e (±dlev)│             │
 rxn ─┤pad+ESD├─┘                   │   tap 1 ◄── tap_sel ◄─ D_o | S     └─ data_sel ─ demux e ─┐
                                    ├─ dfe_sum o ── (mirror, on the other clock edge)          │
                                    └─ spare S: lat_in (summer e or o, or cm) ─ latch ─ L2     │
   ck 5 GHz ─ clk_buf ─ samplers, L2s, cml_div2 ÷2 ÷2      1:4 CML per half → 8 × 1.25 Gb/s ◄─┘
   iref ─ bias ─ every tail current, vtt               cml2cmos ×10 → deser4 ×8 → d[31:0], ck312
```
Blocks, levels, ports and clocking: [docs/architecture.md](docs/architecture.md).


## Results

Figures from the clean-clone CI rehearsal of commit 18d3dfc (`.ci/run`, 2026-12-22 05:15 to
05:45 UTC, 8 cores: exit 0, 29.7 minutes, 189 CPU minutes; crestrx and crestrx_dfe SIGNOFF OPEN,
every failure on the pending list), the logic with its training checks, registered lines and
timing fixes in. The lane benches' two DFE halves are the drawn dfe_half's extraction
(capacitance only, below); every other block, and the offset, model and stress benches, are
schematic. A second clean-clone rehearsal, of commit 71bd6a3 (the final logic: the word clock's
net on clock pins only, one bench helper for restarts, a missing cocotb failing the unit tests;
05:51 to 06:23 UTC: exit 0, 31.7 minutes, 207 CPU minutes, the offset runs 68.9), gave every
figure of the table below again. A clean-clone run of commit 717c784 (bench helpers shared) in a
`mktemp -d` folder with capitals in its name failed: the stress bench read its include paths in
lower case and `lv_rating` had no figure (docs/notes/stress-include-case.md); after the fix, the
run of commit 5ac8ef2 in such a folder (/tmp/tmp.5A0Dlhvfzl, 07:10 to 07:46 UTC: exit 0, 35.7
minutes, 233 CPU minutes, the offset runs 79.0) gave every figure again; the commits after it
change documents only. How the figures were made follows the table.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| PRBS7 bit errors through the channel, the rotation step included (`prbs`, `prbs_tt`) | 0 | 0 in 288 / 288 / 288 bits | tt / slow / fast | lane bench: extracted dfe_half, the rest schematic |
| bits compared after settling (`bits`, `bits_tt`) | ≥ 254 | 288 / 288 / 288 | tt / slow / fast | as above |
| eye at the summer output, worse half, on the bit each half decides | ≥ 50 mVppd, ≥ 0.4 UI | 104.4 mVppd, 0.989 UI / 89.2, 0.908 / 111.3, 0.960 | tt / slow / fast | as above |
| the model's eye against the transistors' (`model_eye_error`) | ≤ 20 % | 6.4 / 15.5 / 4.1 % | tt / slow / fast | model and lane bench (as above) |
| energy, full mode, pads to the 32-bit word, clock buffers included | ≤ 15 pJ/bit | 13.90 pJ/bit (stretch 10: missed); 12.19 slow, 15.97 fast (the row is at tt) | tt | lane bench (as above) |
| low-power mode: PRBS7 bit errors, bits compared (`prbs_low_power`, `bits_low_power`) | 0, ≥ 254 | 0 in 288 bits | tt | lane_lp bench (as the lane bench) |
| low-power mode: energy (`energy_low_power`, reported) | | 13.01 pJ/bit (full mode 13.90); eye 102.8 mVppd, 1.005 UI (info) | tt | lane_lp bench |
| codes the logic trained on the model (lane bench) | | CTLE 14, taps 11 / −2, dlev 13, trims 0, clock delay 61.9 ps / CTLE 15, taps 10 / 0, dlev 12, trims −1, 80.0 ps / CTLE 15, taps 9 / −1, dlev 15, trims 0, 62.0 ps | tt / slow / fast | model (its block benches on the extracted half) |
| low-power codes (lane_lp bench) | | the same as tt's, with pd_tap2 = pd_err = 1: trained in full mode (train_done 11.93 us), switched at 11.95 us, the first low-power step at 12.75 us | tt | logic on the model |
| reset to trained on the model (`training_time`) | ≤ 100 us | 16.01 / 12.62 / 16.01 us | tt / slow / fast | logic on the model, model bench (schematic half) |
| horizontal margin at 1e-12 (stretch; an estimate assuming 1 ps rms jitter and 1 mV rms noise) | ≥ 0.3 UI | 0.685 / 0.695 / 0.67 UI | tt / slow / fast | model (schematic half) |
| monitors against d (not a row) | | 0 mismatches at tt, slow and fast (mon_even, mon_odd) | tt / slow / fast | lane bench |
| mon0 against D_e's own decisions over its short (not a row) | | 0 mismatches: 2 words compared and 2 alternating (both read D_e at their own instant) / 4 and 0 / 2 and 2 | tt / slow / fast | lane bench |
| residual slicer offset after trim, clocked, at the replica common mode, tap codes 0/0 and +31/+31 (`offset_trimmed`) | ≤ 6 mV | 3.11 mV worst (20 runs: 10 samples at 0 and 100 °C; D_e, E_e, S); before trim up to 28.2 mV; trimmed at the 0/0 common mode and measured at +31/+31, up to 3.03 mV | tt | schematic with mismatch, offset bench |
| the same at the slow corner (`offset_trimmed_slow`) | ≤ 6 mV | 4.26 mV worst (10 samples; before trim up to 25.9 mV) | slow | as above |
| every lv MOS within its rating in the lane's operating point (`lv_rating`) | ≤ 1.32 V | 1.200 / 1.140 / 1.260 V (a device across the CMOS rail) | tt / slow / fast | schematic, stress bench |
| tap-1 loop settled at the decision (`tap1_loop`, crestrx_dfe) | ≤ 80 ps | **93.4** / **100** (not settled) / 73.1 ps: missed at tt and slow (six attempts recorded) | tt / slow / fast | extracted dfe_half, schematic neighbours, dfe_loop |
| input return loss, 10 MHz to 5 GHz | ≥ 10 dB | 11.04 dB worst (slow) | tt, slow, fast | schematic, block bench |
| CTLE boost at 5 GHz, code 0 / code 15 | ≤ 1 dB / ≥ 6 dB | 0.034 dB worst (slow) / 7.24 dB worst (slow) | tt, slow, fast | schematic, block bench |
| logic bench around the model (`logic_bench`, `logic_cases`), reset (`reset_unknowns`) | 0 failures, ≥ 5 cases; 0 | 0 failures in 22 cases (training; every failure code and time-out; monitors moved, alternating, stuck or noisy; every override; bad register writes; restarts); 0 | tt | logic on the model |
| the logic's worst setup / hold slack, 5 % derate (not the flow's rows: before placement) | | 0.879 / 0.219 ns at slow, 0.988 / 0.045 ns at fast (commit 120d24f) | kit's slow and fast Liberty | synthesised netlist, `make logic-sta` |

signoff names the tap-1 loop's item `tap1_loop/schematic`: its bench's neighbour cells (the
error slicers, the spare, data_sel, clk_buf) have no layout; the drawn half in it is the
extraction.

### How these figures were made

Every figure above is from the clean-clone CI rehearsal of commit 18d3dfc (`.ci/run` on a fresh
clone with ../shared beside it, an empty HOME, 8 cores). The lane run is one ngspice transient of the
whole receiver (transmitter, channel, pads, every block of the data path and the CMOS
deserialiser as transistors), 380 bits of PRBS7, of which the first three 32-bit words are
start-up, on the codes that the logic found on the model of the same corner in the same bench
(the model pipeline: its block benches at that corner, then the CTLE code and clock phase, then
SS-LMS in the RTL), with one step of the spare's rotation in it: spare_pos = 1 (S takes D_e's
place) at 9.6 ns, cal0 high (data_sel and tap_sel hand D_e's place to S, then D_e is shorted at
summer e's replica common mode) from 12.8 to 25.6 ns, spare_pos back to 0 at 28.8 ns, every
edge inside the compared bits' window (about 5.9 to 37.8 ns), time-compressed against the
logic's own schedule. The transmitter is 800 mVppd behind 50 ohm a side, AC-coupled into the
channel by 100 nF a side; the 5 GHz clock is 500 mVppd behind 50 ohm a side into clk_buf;
transmitter and clock edges 30 ps, 0-100 %. The clock delay in the codes row is counted from the
start of a transmitter bit (the 0-100 % ramp of the transmitter's source, before the channel) to
the start of the bench clock's rising edge (ck_p − ck_n, the even half's sampling edge, at the
source before clk_buf), modulo the 200 ps clock period. A short run proves no low error rate:
the bit counts are given.

The lane_lp bench is the lane bench's script with `--low-power`: the same pipeline, whose
logic is trained in full mode and then switched to low power through its mode register; the
lane then runs on the codes the logic drives in its first low-power rotation step, pd_tap2 and
pd_err high (tap 2 and the error slicers parked), with the same rotation step into D_e. Low
power saves 0.9 pJ/bit: the error positions' monitors stay on (signoff/pending:
low_power_monitors). The mon0 row: each of mon0's words whose decision instant lies in D_e's
short against D_e's own first-latch decision at that instant, those where D_e's decisions
around the instant alternate counted apart (docs/calibration.md says what this covers).

The model's tap-1 fraction at the decision is taken as measured since commit 0267f87 (before,
the taps bench clipped it to 1; at slow the drawn half overshoots there, 1.12 to 1.14): at slow
the pipeline now picks tap 1 at 10 (12 before), and the lane's eye there is 92.7 mVppd against
85.5 in the rehearsal before, the model's error 14.1 % against 17.3.

The offset bench is clocked (docs/calibration.md): the spare S, D_e and E_e of half e are
auto-zeroed with the 5 GHz clock running, and the residual is each one's clocked decision
threshold in operation at the code found. The positions of half o are not simulated. Its waits
after the cal edges are the cal gates' settling (benches/blocks/calgates.py); its control loop
runs beside one uninterrupted transient (ngspice's shared library), its largest step 5 ps at tt
0 °C and 6 ps at tt and slow 100 °C, under Gear; mon's capture chain is not in the deck (each
first latch keeps mon's input stage as its load). No search ended at a trim rail in these 30
runs (search_at_rail 0), and every decision the loop read agreed with the waveform
(decision_mismatch 0). The summer's own offset (up to 5.6 mV in these runs) escapes the
auto-zero at lat_in and no row covers it; every position's memory is sticky at slow, by up to
7.8 mV at S (signoff/pending: slicer_memory).

**That CI run**: exit 0; `make test` 613 passed; `make logic-synth` and `make logic-sta`
passed; `signoff run signoff/crestrx.toml`: SIGNOFF OPEN, spec 20 of 27 items passed (1,604 s;
the seven open ones are the flow's), faults PASS (the logic fault caught, 80 s), lock PASS;
`signoff run signoff/crestrx_dfe.toml`: SIGNOFF OPEN: drc, lvs, pex and faults (the layout fault
caught by lvs) PASS, lock PASS, tap1_loop missed at tt and slow. The two configurations ran side
by side, crestrx on 7 cores and crestrx_dfe on one. Wall time 29.7 minutes on 8 cores, 189 CPU
minutes (user and system time of the whole run, by the shell's `times`), within the 60 minutes
and 360 CPU minutes CI is to take; the offset bench's 30 runs took 63.0 CPU minutes (103 to 166
CPU s a run), within their 150; the lane runs 21.2 to 23.9 minutes each, the logic bench 1.5
minutes. The machine ran the lane bench 2.3 to 3 times as fast as the rehearsals before commit
b58c73e did (51 to 62 minutes a lane run then), and at that speed the offset runs would take
about 150 to 170 CPU minutes (docs/attempts/ci_budget-4.md). The logic's flow and the two circuit
faults are not in CI yet (signoff/pending: ci_budget).

Plots: [channel loss](docs/plots/channel_loss.png), [summer eyes at tt](docs/plots/eye_tt.png)
(the eye plot is from an earlier tt lane run of the first cut, plot_eye.py's best-phase fold).

## The drawn block: dfe_half

One half of the half-rate DFE (the summer, its two tap DACs, tap_sel, its two positions' lat_in1,
the data latch, its L2 and its trim DAC; spice/dfe_half.sp) is drawn by one Magic Tcl script,
[layout/dfe_half.tcl](layout/dfe_half.tcl) ([plot](docs/plots/layout.png), `make layout-plot`):
six leaf cells, each drawn device by device with its floorplan and reasons in its procedure's
comments, in one row in the tap-1 loop's order, their tops on one line, joined by Metal4 columns
and Metal5 tracks in a channel above the row (signals) and one below it (supplies). Its HBTs and
poly resistors are the kit's KLayout PCells (layout/kit_cells.py: Magic's own generators draw
them wrong, [docs/notes/layout-kit-cells.md](docs/notes/layout-kit-cells.md)), its MOS and MIM
devices Magic's generators. No GDS is committed: `make layout` builds it.

| item | figure | from |
|---|---|---|
| size, area (`dfe_half.area_um2`) | 497.7 × 172.3 um, 85,752 um² | signoff run signoff/crestrx_dfe.toml --only drc,lvs,pex,faults (2026-12-24, this tree) |
| wiring capacitance (`dfe_half.wiring_fF`) | 4,347 fF (capacitance only) | as above |
| DRC, kit's KLayout deck | no violation | as above |
| M1.e to M5.e and M1.f to M5.f (space beside a wide line), which the kit's deck never reports ([note](docs/notes/dfe_sum-m2e-space.md)) | no violation | a scratch KLayout Python script, not committed (2026-12-24, this tree) |
| LVS against spice/dfe_half.sp (Magic and netgen) | 357 devices and 55 ports match | as above |
| the layout fault (`fault_layout`: the tap-1 feedback pair crossed into tap_sel) | caught by lvs | signoff run signoff/crestrx_dfe.toml --only faults |

The benches simulate the extraction with its parallel MOS fingers merged (layout/merge_fingers.py:
Magic gives each of the 1,397 fingers its own device; merged they are 274, every wiring capacitor
kept), through crestrx_dfe.toml's `extracted`. In the lane bench both halves are the extraction;
the other blocks, and the offset, model and stress benches, keep the schematic half. The leaf
cells inside the half lost their wire estimates; the level above keeps estimates for the other
instances of those cells and for the routes between the halves (spice/crestrx_lane.sp).

What the extraction changed (2026-12-21; the schematic runs with a copy of the configuration
without dfe_half's layout):

| figure | schematic | extracted, drawing of c62efc2 | extracted, this tree's drawing |
|---|---|---|---|
| tap-1 loop (`tap1_loop`, ≤ 80 ps), tt / slow / fast | 66.6 / not run / 52.0 ps | 96.0 / 100 (not settled) / 75.3 ps | 93.4 / 100 (not settled) / 73.1 ps |
| lane at tt: errors, eye, energy, model's eye error | 0 in 288 bits, 111.9 mVppd, 0.965 UI, 13.93 pJ/bit, 3.2 % | 0 in 288, 113.2 mVppd, 0.949 UI, 13.88 pJ/bit, 3.3 % | 0 in 288, 104.4 mVppd, 0.989 UI, 13.90 pJ/bit, 6.4 % |
| lane at slow | not run | 0 in 288, 83.0 mVppd, 0.923 UI, 12.23 pJ/bit, 15.3 % | 0 in 288, 85.5 mVppd, 0.933 UI, 12.24 pJ/bit, 17.3 % |
| lane at fast | not run | 0 in 288, 112.2 mVppd, 0.953 UI, 15.97 pJ/bit, 3.6 % | 0 in 288, 109.6 mVppd, 0.964 UI, 16.00 pJ/bit, 4.0 % |

The last column is from the clean-clone CI rehearsal of commit 0e37317, of 2026-12-21, before
the logic's training checks (its tt lane gave the figures of the Results' tt lane; its slow lane's
85.5 mVppd and 17.3 % came on the clipped tap-1 fraction, and the slow lane of the Results has
other codes); the others from `signoff sim` runs (schematic: this tree's
cells; c62efc2: an earlier drawing, its q and t1 4 fF heavier). Each lane figure is one run of 380 bits, 288 compared: no low error rate is shown.

The drawing slowed the tap-1 loop by 20 to 30 ps: nearly all of it is the data latch's
clock-to-q, whose q now carries 15 to 17 fF of wiring where the schematic had a 5 fF estimate
([docs/notes/dfe_half-loop-coupling.md](docs/notes/dfe_half-loop-coupling.md),
docs/attempts/tap1_loop-4.md to -6.md). At slow the late tap 1 costs the lane about 20 mV of eye.

## What this tree holds

- the lane's second cut, every block as transistors: the CTLE's gain plan, the pads' wire
  estimate, the half-rate DFE halves (dfe_half: summer, tap DACs, tap-1 selector, lat_in1, data
  latch and L2), the latches with their trim steering and neutralisation, the spare with its
  make-before-break decoder, both summer replicas (cm_replica) and the five monitors (mon), the
  CMOS deserialiser of static flip-flops. Its bench first trains the logic on the model of its
  own corner (the model's block benches at that corner, the CTLE code and clock phase it picks,
  SS-LMS in the RTL), then carries PRBS7 through the project's channel on those codes, at tt,
  slow and fast, and compares the model's eye with the transistors';
- the lane bench's start: the whole lane has no DC operating point in ngspice, so the bench
  solves it in partitions with the HBTs' self-heating off and holds the joined solution at
  t = 0 only (a time-0 current source a node) while the lane's own run, on the kit's real
  models, solves its operating point
  ([docs/notes/lane-partitioned-start.md](docs/notes/lane-partitioned-start.md));
- the slicers' offset bench, clocked: with the 5 GHz clock running through clk_buf, D_e, E_e
  and the spare S are auto-zeroed at the common mode summer e's replica gives (a 7-bit search on
  the decisions), and each one's clocked decision threshold is then measured in operation at that
  code, at tap codes 0/0 and +31/+31; 10 mismatch samples at 0 and 100 °C at tt and 10 at slow
  ([docs/calibration.md](docs/calibration.md)). It prints each position's untrimmed offset,
  clocked trim step and memory (threshold after a 1 minus after a 0, signed). The positions of
  half o (D_o, E_o) are not simulated. Each first latch carries its monitor's input stage (mon's
  latches A and B) as its load; mon's capture chain is not in the deck, and the check that mon
  carries the shorted latch's decision is the lane bench's (`mon0_short_*`). Its waits after each
  cal edge follow the cal gates' settling (benches/blocks/calgates.py). Its control loop runs
  beside one uninterrupted transient in ngspice's shared library (benches/offset/offset_ctl.py:
  EXTERNAL sources, each read interpolated at its time), on a smooth 5 GHz bench clock, Gear,
  a largest step of 5 ps at tt 0 °C and 6 ps at tt and slow 100 °C, each the step at which all
  of that temperature's ten samples ran through
  ([docs/notes/offset-bench-larger-step.md](docs/notes/offset-bench-larger-step.md));
- the slicers' trim: a signed 7-bit DAC (−64..+63, 9/8 of the earlier unit); tools/trim_range.py
  tabulates its range per position against the clocked untrimmed offsets of the offset bench's
  runs ([docs/calibration.md](docs/calibration.md));
- the stress bench (benches/lane/stress.py, row lv_rating): every lv MOS of the lane read from
  the lane's own start, within docs/architecture.md's 1.32 V with tap_sel's hv cascodes
  ([docs/notes/tap_sel-off-tail-rating.md](docs/notes/tap_sel-off-tail-rating.md)); lat_in1's and
  lat_in's cal gates are driven from an npn follower rail (settled in 0.8 to 1.4 ns:
  [docs/notes/lat_in-cal-gates-slow.md](docs/notes/lat_in-cal-gates-slow.md)) and the error
  slicers carry a dummy L2 (memory under 1 mV:
  [docs/notes/error-slicer-memory.md](docs/notes/error-slicer-memory.md)); the model's pulse
  bench takes its operating point from a held start released in DC
  ([docs/notes/model-pulse-released-start.md](docs/notes/model-pulse-released-start.md));
- block benches under benches/blocks/, each of whose decks `make test` builds and checks for
  unresolved subcircuits (tools/deckcheck.py); the hand-over bench (benches/blocks/handover.py)
  runs one rotation step on the blocks that carry it;
- the drawn DFE half (layout/, above) and its tap-1 loop bench on its extraction
  (signoff/crestrx_dfe.toml: drc, lvs, pex, tap1_loop and the layout fault);
- the logic `crestrx_ctrl` (rtl/, SystemVerilog): retime, sequencer with time-outs and failure
  codes, a check of the monitors before SS-LMS, SS-LMS that ends only on convergence, trim
  searches that bracket their codes, the spare's rotation, PRBS7/PRBS31, registers that refuse
  bad writes, low-power mode; every line into the lane from a flip-flop; its cocotb bench (22
  cases) closes every loop around the model, and unit tests of its modules run in `make test`
  ([docs/logic.md](docs/logic.md)); synthesised onto the kit's cells and timed with OpenSTA at
  the kit's slow and fast corners with a 5 % derate before placement (`make logic-synth`, `make
  logic-sta`: [docs/logic_timing.md](docs/logic_timing.md));
- the lane in low-power mode (bench `lane_lp`, the lane bench's script with `--low-power`, at
  tt): the logic trained on the model in full mode, then switched to low power through its mode
  register (benches/lane/lp_switch.py), and the transistor lane on the codes it then drives, with
  pd_tap2 and pd_err high (tap 2 and the error slicers parked) and the same rotation step into
  D_e; both modes side by side in [docs/logic.md](docs/logic.md);
- the model (model/, numpy and scipy): its block benches on this tree's cells, bit by bit, peak
  distortion, bathtub, the CTLE code and clock phase it picks, the pipeline that trains the
  logic on it ([docs/model.md](docs/model.md)); its bench runs in CI at every corner.

Not done: the tap-1 loop misses its 80 ps on the drawn half's extraction at tt and slow (met at
fast; on the schematic it missed at slow only); at slow the deserialiser's 1.25 GHz CMOS
clock has slow edges and does not reach vdd, and no margin against its shift registers' race-
through is measured ([docs/notes/mon-ckl-load.md](docs/notes/mon-ckl-load.md)); the lane bench runs one
rotation step of the spare, into D_e and back (the steps into D_o, E_e and E_o and the spare's own
auto-zero are not in it: [docs/notes/rotation-hand-over.md](docs/notes/rotation-hand-over.md));
the summer's own offset escapes the auto-zero and no row covers it; CI's 60 minutes and 360 CPU
minutes are met without the flow and the circuit faults, on a machine faster than the
rehearsals' before (signoff/pending: ci_budget); the flow, the circuit faults and the datasheet
are not built; in low-power mode the error positions' monitors stay on
(signoff/pending: low_power_monitors). `signoff/pending` lists every open row and part.

## Set-up and use

On a fresh machine of this kind (Debian 13, with the kit under `$PDK_ROOT`, and ngspice 45 with
its shared library at /usr/local/lib/libngspice.so (the offset bench's control loop,
benches/offset/offset_ctl.py), xschem, Magic 8.3, KLayout 0.30 (its `klayout` binary and the Python module `klayout.db`),
Icarus Verilog, Yosys with read_slang, OpenROAD and OpenSTA (`sta`), `signoff` and a python3
with pip on PATH), from the project's root, four
commands do all the set-up, with any HOME, even an empty one:

    make setup                 # the pinned Python packages of requirements.txt, by pip, into the python3 on PATH
    make cells                 # netlist every xschem leaf cell into build/cells/
    make layout                # the drawn dfe_half: build/layout/dfe_half.gds (Magic, layout/dfe_half.tcl)
    make extract               # its netlist for the benches: signoff's extraction, parallel MOS fingers merged

Then:

    make test                  # the project's own tests (pytest; runs make setup first)
    make logic-synth           # the logic on the kit's cells (yosys, OpenROAD's buffering) and the check that every line into the lane is a flip-flop
    make logic-sta             # its worst setup and hold slack at the kit's slow and fast corners (OpenSTA, 5 % derate; after logic-synth)
    make logic                 # logic-synth, then the logic's bench (signoff sim)
    make model CORNER=tt       # the model's bench at one corner (about 5 to 11 minutes)
    make offset CORNER=slow    # the clocked offset bench, mismatch samples 1 and 2 side by side: at tt at 0 and 100 C, at slow at 100 C (about 2 CPU minutes a run)
    make az-sweep CORNER=slow  # D_e's clocked auto-zero over its trim range, no mismatch (about 25 minutes)
    make layout-plot           # docs/plots/layout.png from the built GDS
    make lane                  # the lane at the typical corner (signoff sim, about 46 minutes under load;
                               #   it prints where its progress log is, as signoff shows nothing until the end)
    make lane-lp               # the lane in low-power mode at the typical corner (about 28 minutes)
    bash .ci/run               # everything CI does: set-up, build, test, sign off, the pending list

`make test` is the project's test command. `make setup` stops with pip's own error when an
install fails. A python3 that pip may not install into (Debian's own `/usr/bin/python3` is
"externally managed") takes a venv: `python3 -m venv DIR`, put `DIR/bin` first on PATH, then
`make setup`. `signoff` (the project's sign-off tool, installed on the machine; read
`signoff help`) judges the specification's rows: only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

Connecting the lane: AC-couple the transmitter to `rxp`/`rxn` (the lane runs use 100 nF a side).
rx_term's centre tap `vtt` is 0.8 vcc from a 1.6 kohm divider in bias_core, which the CTLE needs
within vcc − 0.4 to vcc − 0.6 V; it is not to be driven, so no input common mode is set from
outside.

Python packages (requirements.txt, from PyPI): numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2,
pytest 9.2.0, cocotb 2.1.0. Debian packages: none beyond the machine's own tools above (the
project installs nothing with apt). No GDS is committed: `make layout` builds it.

## Layout of the project
| folder | what |
|---|---|
| `cells/` | xschem leaf cells (netlisted by `make cells` into `build/cells/`) |
| `spice/` | hand-written SPICE levels above the leaf cells, up to the lane `crestrx_lane` |
| `channel/` | the project's own backplane channel model |
| `benches/blocks/` | block benches (plain ngspice decks; `tools/rundeck.sh DECK CORNER` runs one by hand) |
| `benches/lane/` | the lane bench, its start (start.py), its transmitter and its measurements |
| `benches/dfe/` | the DFE half's tap-1 loop bench (signoff/crestrx_dfe.toml) |
| `layout/` | the drawn dfe_half (dfe_half.tcl, Magic), the kit's PCells it places (kit_cells.py, KLayout), its netlist's finger merge (merge_fingers.py) and its plot (plot_layout.py) |
| `benches/offset/` | the slicers' offset bench |
| `benches/model/` | the model's bench (model_bench.py) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `rtl/` | the logic `crestrx_ctrl` (SystemVerilog, one module a file), its cocotb benches (`rtl/bench/`), its synthesis, SDC and timing scripts (`rtl/sta/`) |
| `model/` | the Python model: plant, peak distortion, bathtub, pipeline |
| `docs/` | architecture, logic, model, notes on design failures, attempts at missed rows, plots |
| `tests/` | the project's own tests; `tests/cases/` inputs the project writes, `tests/faults/` planted bugs |
