# crestrx_ctrl: the lane's logic

SystemVerilog in `rtl/`, one module a file. It takes the lane's `d[31:0]`, `mon[4:0]` and
`ck312`, makes the word clock and the 64-bit word, trains the lane and keeps its slicers
calibrated in the background, checks PRBS7 and PRBS31, and has a register port.

| module | what |
|---|---|
| `crestrx_ctrl` | top: reset synchroniser, the blocks below, the `dlev` output (0 while an error slicer is auto-zeroed) |
| `crestrx_retime` | clk312 side: `clk156` = clk312 / 2, capture of `d` and `mon`, `MON_LAG` alignment, 2:1 into `word[63:0]` |
| `crestrx_seq` | the sequencer: phases, time-outs, rotation, `spare_pos`, `cal`, `pd_tap2`, `pd_err`, `train_done`, `train_fail` |
| `crestrx_search` | sign-sign search of one trim code on its monitor bit (five of them) |
| `crestrx_sslms` | sign-sign LMS of tap 1, tap 2 and dlev |
| `crestrx_prbs_next`, `crestrx_prbs_gen`, `crestrx_prbs_chk` | 64-bit PRBS step, generator, self-synchronising checker |
| `crestrx_regs` | the register port |

## Clocks, reset and the 2:1 retime
- `clk312` is the lane's `ck312`. `d` and `mon` are captured on its rising edge (the lane
  changes both just after that edge and holds them for the next one).
- `clk156` is a toggle flip-flop on `clk312`. `word[63:0]` holds two successive 32-bit words,
  `word[31:0]` the earlier, so `word[0]` is the earliest bit. `word` and the two words'
  monitor samples are loaded on the clk312 edge where `clk156` falls and are stable for a
  whole clk312 period on both sides of the rising edge of `clk156` that samples them.
- `mon` runs `MON_LAG` words ahead of `d` (the parameter `MON_LAG`, the model's
  `mon_lag_words`). `mon` is delayed by `MON_LAG` cycles (or `d` by `-MON_LAG` for a negative
  one) so that each monitor bit sits beside the word of `d` that carries its bit: bit
  `MON_BIT_E` for the even positions, bit `MON_BIT_O` for the odd ones (parameters of
  crestrx_ctrl and crestrx_sslms, which pairs each error sign with that bit and the two before
  it; the model's `mon_bit_e`, `mon_bit_o`, defaults 30, 31 and lag 0, the lane's, and the
  logic's defaults too; rtl/bench/sim.py builds the logic with the parameter set's values).
  tests/test_logic.py trains on plants whose monitors carry bits 30 / 31 at lag 0 and 6 / 17 at
  lag −1, the logic built with the same places; built with bits 0 / 1 at lag 2 instead, the same
  trainings end with tap codes 21 and 23 LSB off (tried once, 2026-12-20). The transistor lane's
  monitors carry bit 30 (D_e and the spare) and 31 (D_o) of the same word at tt, slow and fast
  (docs/calibration.md, The monitors).
- `rst_n` is asynchronous. Two flip-flops on clk312 synchronise its release, and every
  flip-flop of the logic is cleared by the synchronised reset: no output is x or z after reset
  (the reset test below), and there are no initial blocks.

## Registers
A write takes effect on the rising edge of `clk156` with `reg_we` high; `reg_rdata` follows
`reg_addr` without a clock. Signed codes read sign-extended. Other addresses read 0.

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] mode: 0 full, 1 low power · [1] PRBS31 (0 PRBS7) · [2] PRBS loopback (the checker takes the generator) · [3] inject one error into the generator's output (write 1; self-clearing) · [4] clear `prbs_errors` (write 1; self-clearing) · [8] restart training (write 1; self-clearing) |
| 0x01 | STATUS | ro | [0] train_done · [1] train_fail · [2] prbs_lock · [3] PRBS inverted · [7:4] phase · [11:8] the phase that failed · [14:12] SS-LMS ended pinned at a rail {dlev, tap2, tap1} |
| 0x02 | CTLE | rw | [3:0] the CTLE code; a write marks it valid ([15] reads the valid flag) |
| 0x03 | OVR_EN | rw | codes held against their loops: [0] tap1 [1] tap2 [2] dlev [3] trim_de [4] trim_do [5] trim_ee [6] trim_eo [7] trim_s |
| 0x04 .. 0x0B | OVR_* | rw | override values of tap1, tap2 ([5:0], signed), dlev ([5:0]), trim_de, trim_do, trim_ee, trim_eo, trim_s ([6:0], signed, −64..+63); a write also sets that code's OVR_EN bit |
| 0x10 .. 0x18 | codes | ro | in use: ctle, tap1, tap2, dlev, trim_de, trim_do, trim_ee, trim_eo, trim_s (the taps and trims sign-extended to 16 bits) |
| 0x19 | PINS | ro | [2:0] spare_pos · [7:3] cal · [8] pd_tap2 · [9] pd_err |
| 0x20 | PRBS_ERR | ro | `prbs_errors` |

Phase numbers: 0 start, 1 trim, 2 CTLE, 3 LMS, 4 rotation: spare placed, 5 spare auto-zero,
6 spare released, 7 spare carries the position / freed slicer auto-zeroed, 8 back, 15 fail.

An override holds its code whatever the loop would do (the loop's register follows the
override, so releasing it lets the loop go on from there). The CTLE code has no loop: the
CTLE register is the code, written by the model's pipeline (rtl/bench/train.py) or by hand.
A held dlev is still driven 0 while an error slicer is auto-zeroed (see the rotation).

## Training sequence and time-outs
Time-outs are in word cycles of 6.4 ns (parameters of `crestrx_ctrl`). Each time-out sets
`train_fail`, records the phase in STATUS[11:8] and parks the lane in phase 15 (spare_pos 0,
cal 0, the codes as they were) until a restart or a reset.

| phase | what | ends when | time-out |
|---|---|---|---|
| trim | foreground trim: `spare_pos` 0, `cal` = 11111 (each position shorted at its own summer's replica common mode), `dlev` 0; the five trim searches run together | every search has reversed 3 times | `TMO_TRIM` 1024 (6.55 us) |
| CTLE | the CTLE code from the register | the code was written, 8 cycles passed, and the data show both values at the even and at the odd bits | `TMO_CTLE` 1024 (6.55 us) |
| LMS | SS-LMS on tap 1, tap 2 and dlev | each code reversed 3 times, or is pinned at a rail, or has not stepped for 1024 cycles | `TMO_LMS` 8192 (52.4 us) |
| rotation | the first round of the background calibration (below) | the last position is back | `TMO_AZ` 512 (3.3 us) on each auto-zero |

The first round of the rotation raises `train_done`; the rotation then goes on. The sum of
the time-outs in full mode is 1024 + 1024 + 8192 + 8 × 512 plus the fixed settling steps,
about 92 us, so a failure is reported within the specification's 100 us of training.

**Trim search** (`crestrx_search`). With `cal[i]` high position i decides the sign of its
offset against its trim: `mon[i]` = 1 asks for a higher code. Each step waits `BLANK` word
cycles (the code's way through the lane and the monitor: `(|MON_LAG| + 1)/2 + 3`), then counts
the ones among the 16 monitor samples of 8 word cycles: more than 8 raises the code by one,
fewer lowers it, exactly 8 counts as a reversal. The trim code is 7 bits, two's complement,
−64..+63 (`crestrx_search` parameter `W` = 7; cells/trim_dac.sch). A code that runs into its end
(an offset beyond the trim range, a dead trim DAC) never reverses, and the trim phase times out.
Time: a step is `BLANK` + 8 = 11 word cycles at `MON_LAG` 0, so the foreground search from 0 to
a rail (64 steps) and its three reversals take about 67 × 11 = 737 cycles (4.7 us), inside
`TMO_TRIM` 1024; the 6-bit code's worst was 35 × 11 = 385. A rotation step's auto-zero starts
from the code in use and moves a few LSB (`TMO_AZ` 512 = 46 steps, unchanged).

**SS-LMS** (`crestrx_sslms`). Each word gives four error samples, E_e and E_o of both 32-bit
words. A sample counts when its data bit is 1 (the error slicers' threshold is +dlev); with the
error sign e (1: above dlev) and the data decisions b(k-1), b(k-2) before the bit:
dlev += e ? +1 : -1, tap1 += (e == b(k-1)) ? +1 : -1, tap2 += (e == b(k-2)) ? +1 : -1
(a positive tap code cancels positive post-cursor ISI). The votes are integrated, and a code
steps by one when its sum reaches ±16. A code that sits at a rail with 3 steps in a row asking
beyond it counts as settled and is reported in STATUS[14:12]: with the model's provisional
parameter set the level DAC's linear range (24 codes of 4.4 mV) is below the bit's level at
the latch (about 123 mV at CTLE 8), so dlev pins at 63. A code that has not stepped for 1024
word cycles (`LMS_QUIET`, 6.6 us) counts as settled too: with dlev pinned below the bit's
level the error sign is nearly always 1, the tap votes then follow the data bits, which
balance over the PRBS, and the taps stop where the informative samples left them (on the
provisional set, at the codes the peak-distortion analysis asks for).

## Rotation (background calibration, make-before-break)
For each position p (1 D_e, 2 D_o, 3 E_e, 4 E_o in full mode; 1 and 2 in low-power mode):

1. `spare_pos` = p: the spare takes position p's summer, clock edge and threshold while the
   selectors still take the regular latch (8 cycles).
2. `cal[4]` = 1: the spare is shorted at the replica common mode of the summer it now listens
   to and its trim is searched there on `mon[4]` (time-out `TMO_AZ`); then `cal[4]` = 0.
3. `cal[p-1]` = 1: the spare carries position p (`sel_de`/`sel_do` switch `data_sel` and
   `tap_sel` to it for p = 1, 2) and the freed slicer p-1 is shorted at its replica common
   mode and auto-zeroed on `mon[p-1]` (time-out `TMO_AZ`).
4. `cal[p-1]` = 0: the regular slicer is back (8 cycles); then the next p.

While an error slicer, or the spare standing in for one, is auto-zeroed (p = 3, 4, and the
foreground trim) `dlev` is driven 0, so the search finds the slicer's own offset and not its
error threshold. SS-LMS does not run during the rotation, so nothing uses the error slicers
then. Each search starts from the code in use, so a background step moves a code by a few
LSB at most.

## Low-power mode
CTRL[0] = 1. Training is the same (the error slicers are needed for SS-LMS); from the first
rotation step on, `pd_tap2` and `pd_err` are high, tap 2 and the error slicers are parked with
their trained codes kept in the registers, and the rotation goes over D_e and D_o only. The
mode is taken at the start of each rotation step, so a change between modes never parks a
slicer that is being auto-zeroed. `train_done` rises after the first round over D_e, D_o.

### The two modes side by side

| | full mode (CTRL[0] = 0) | low-power mode (CTRL[0] = 1) |
|---|---|---|
| training | trim, CTLE, SS-LMS on tap 1, tap 2 and dlev (the error slicers' signs), first rotation round | the same; or trained in full mode and switched later (below) |
| `pd_tap2`, `pd_err` | 0 | 1 on every cycle of the rotation (from the first low-power step on) |
| tap 1, CTLE | trained codes on the pins | the same codes, kept |
| tap 2 | trained code, its DAC on | the trained code kept on the pins and in the register, its DAC parked (`pd_tap2`; cm_replica parks its tap-2 share with it) |
| dlev, trim_ee, trim_eo | trained codes, the error slicers on | kept as trained (the error slicers parked by `pd_err`, not auto-zeroed) |
| rotation | p = 1, 2, 3, 4 (the spare in D_e's, D_o's, E_e's, E_o's place; `cal[0..3]`, `cal[4]`) | p = 1, 2 (the data slicers only; `cal[0]`, `cal[1]`, `cal[4]`) |
| `train_done` | after the first round over four positions | after the first round over D_e, D_o |
| transistor lane | bench `lane`: every corner | bench `lane_lp`: typical corner (its rows' corner) |

**How the lane benches take them.** Both run the model's pipeline of their corner (block
benches, CTLE code and instant, the logic on the model). `lane` takes the codes that
rtl/bench/train.py's full-mode training ends with, `pd_tap2` = `pd_err` = 0. `lane_lp`
(benches/lane/lp_switch.py) trains the logic in full mode to `train_done`, then writes CTRL[0] = 1
and runs on until the first low-power rotation step (the sequencer takes the mode at the start of
each step); the codes and `pd_tap2` / `pd_err` the logic drives on that step's first cycle go to
the transistor lane, `pd_tap2` = `pd_err` = vdd through 1 kohm. The switch fails the bench unless
both pins are high on every cycle of the 10 us that follow, spare_pos stays in {1, 2}, ctle, tap 1,
tap 2 and dlev equal their values at `train_done`, and the make-before-break order holds. The
trims of D_e, D_o and the spare are those of the rotation at that step (a background step moves
them by a few LSB). Both lanes then run the same rotation step into D_e and back.

On the committed typical-corner set (tests/cases/model_params_tt.json) at the model's pick (CTLE
15): train_done at 12.02 us, CTRL[0] written at 12.04 us, the first low-power step (p = 2, D_o) at
14.11 us, codes tap 1 9, tap 2 −3, dlev 15 kept, trims −2 (D_e, D_o, E_e, E_o) and 1 (S), then
spare_pos 1 and 2 only and `pd_tap2` = `pd_err` = 1 throughout (lp_switch, 2026-12-21, Icarus on
the model; tests/test_lane_lp.py runs it).

**The two lanes at tt** (`signoff sim signoff/crestrx.toml lane --corner tt` and `... lane_lp
--corner tt`, side by side, 2026-12-22 00:21 to 00:49 UTC, commit 031fde8; transistors: both
dfe_half the drawn half's extraction, the other blocks schematic; one run of 380 bits each, 288
compared: no low error rate is shown):

| | `lane` (full mode) | `lane_lp` (low power) |
|---|---|---|
| codes the logic drove | CTLE 14, tap 1 11, tap 2 −2, dlev 13, trims 0, pd 0 / 0 | the same codes (tap 2 −2 and dlev 13 on the pins, parked), pd_tap2 = pd_err = 1; train_done at 6.19 us in full mode, low power written at 6.21 us, first low-power step (p = 2) at 6.94 us |
| clock delay | 61.9 ps | 61.9 ps |
| PRBS7 bit errors / bits compared | 0 / 288 | 0 / 288 |
| eye at the summer output, worse half | 104.4 mVppd, 0.989 UI | 102.8 mVppd, 1.005 UI (info: no row) |
| model's eye against the transistors' | 111.1 mV, 6.4 % | 107.7 mV with tap 2 parked, 4.8 % (info) |
| energy, pads to the 32-bit word | 13.90 pJ/bit | 13.01 pJ/bit |
| monitors against d (mon_even, mon_odd) | 0 / 0 mismatches | 0 / 0 |
| mon0 over D_e's short: compared, mismatches, alternating | 2, 0, 2 (both alternating words read D_e's decision at their own instant) | 2, 0, 2 (the same) |

Low power saves 0.9 pJ/bit (6.4 %): the two tap-2 DACs, the two error slicers and the replicas'
tap-2 share. The error positions' monitors (mon2, mon3, about 2.9 mW each in mon_tb at tt) and
their lat_in1 have no pd pin and stay on in low power (spice/crestrx_lane.sp).

## PRBS
The generator (`crestrx_prbs_gen`) and the checker (`crestrx_prbs_chk`) take PRBS7
(x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 64 bits a word clock, bit 0 the earliest: the
sequences of benches/lane/tx.py and of the model's transmitter. The checker predicts each
received bit from the received bits 6 and 7 (28 and 31) before it; 4 words in a row with no
miss lock it (a word that misses in every bit is the inverted sequence and locks it inverted).
Locked, it compares with a flywheel reference loaded from the received word, so one flipped bit
counts one error; a word with 16 or more mismatches drops the lock. `prbs_errors` counts
mismatched bits while locked, saturating. The generator runs only in loopback (CTRL[2]), where
it feeds the checker as a self-test; the lane has no transmitter of its own to drive.

## Benches
`make logic` runs the yosys check (`read_slang rtl/*.sv; synth -top crestrx_ctrl`, `check
-assert`, no latch allowed) and then `signoff sim signoff/crestrx.toml logic`, the bench
`rtl/bench/logic_bench.py`: cocotb 2.1 on Icarus Verilog 13 with `model.plant.Lane` closing
every loop (parameters tests/cases/model_params_tt.json; `--params provisional` takes
model/provisional.py). The plant is stepped once per clk312 cycle on the codes the logic
drives (rtl/bench/rig.py). It prints a line per case and `failures`, `cases`,
`reset_unknowns` and `train_time_us`.

| case | passes when |
|---|---|
| train_full | train_done, no train_fail, within 100 us; every code within its tolerance of the plant's expected code (logic_bench.expected_codes: the taps of the model's peak-distortion analysis, model.pda.tap_codes, which cancel h_1 on tap 1's settled part and h_2; dlev at h0, or 63 beyond the level DAC's linear range; each trim cancels its offset; ±2 LSB, a trim's widened by its latch's dead band, sensitivity plus half the hysteresis, inside which a decision carries no sign), and 10 us more of rotation over all four positions without a breach of the make-before-break order (rig.check_rotation) |
| cal_fail | an offset on D_o of 1.5 × 64 codes of the parameter set's trim step (beyond the 7-bit trim's reach; 60 mV before, against 31 codes): train_fail at the trim phase's time-out, never train_done |
| cal_fail_dead | E_e's trim DAC dead (1 uV per LSB) with 8 mV of offset: the same |
| no_ctle | the CTLE code is never written: train_fail at the CTLE phase |
| low_power | trained in low-power mode: codes near expected, tap 1, tap 2, dlev and ctle unchanged 20 us after train_done, pd_tap2 and pd_err high throughout the background, spare_pos only 1 and 2, PRBS7 locked with 0 errors |
| prbs7, prbs31 | after training the checker locks on the plant's PRBS with 0 errors over 3000 words (192,000 bits), one flipped bit of d counts exactly 1; in loopback the generator locks it with 0 errors and one injected error counts 1 |
| overrides | tap 1 held at 12 and trim_do at -5 through a training: both held, the others trained, every code read back through the register port as driven; then OVR_EN = 0 and a restart train the codes to their expected values |

The reset test (`rtl/bench/reset_tb.py`) holds `rst_n` low for 8 clk312 cycles with the inputs
at 0, then releases it, and samples every output bit (162 bits, `reg_rdata` across the
addresses) at every clk312 cycle from the fourth cycle of reset to 400 cycles after the
release; a bit ever x or z counts once (`reset_unknowns`).

`rtl/bench/train.py` gives `train()` to the model's pipeline (one training, a few CPU
seconds). A planted slip (`tests/faults/logic_lms_sign.patch`: tap 1's sign-sign update with
the error sign inverted) must fail the bench's row `logic_bench`.

## Results
**On the measured typical-corner set** (tests/cases/model_params_tt.json, which model.blocks
wrote at 07:49 UTC on 2026-12-19 from the schematic block benches; model):
- `signoff sim signoff/crestrx.toml logic` (CTLE 8): every case passed, `failures = 0`,
  `cases = 8`, `reset_unknowns = 0` (162 output bits); rows logic_bench, logic_cases and
  reset_unknowns met. Reset to train_done 6.63 us (train_full); codes tap1 9, tap2 1, dlev 11,
  trims 0 against the expected 9, 2, 12 and -3 (the trims' tolerance is 5 there: the latch's
  measured hysteresis is -5.0 mV, so inside ±2.5 mV its decisions alternate and carry no sign;
  the offset of -2.9 mV is left as it is). PRBS7 and PRBS31 0 errors in 192,000 bits each, one
  flipped bit counted as 1; low-power mode trained in 5.03 us and kept its codes.
- train() at the model's own pick (model.pda.pick: CTLE 14 and its instant): train_done in
  8.08 us in full mode and 6.48 us in low-power mode, taps 7 and -3 against the
  peak-distortion analysis's 8 and -1 (within 2), dlev 14; about 5 s of wall time each.

**On the provisional set** (model/provisional.py, not measured), before the measured one:
- every case passed; reset to train_done 12.75 us in full mode and 11.1 us in low-power mode;
  dlev pinned at 63 there (the set's level DAC is linear to 24 codes only);
- on a copy of the project with the provisional set written as the tt file, `signoff run
  ... --only faults`: the planted slip logic_lms_sign caught by spec:logic_bench (5 cases
  failed: tap 1 at -32);
- train() at CTLE 0, 8, 10, 12, 15 with MON_LAG -1, 0, 2, 3, offsets up to 20 mV, 2 and 3 mV rms
  of noise, plant seeds 1 to 5, 2 to 5 mV of hysteresis, 4 mV of latch sensitivity, tap 1
  settled to 0.6, trim steps of 0.5 mV: train_done every time in 7 to 17 us. The codes were
  within tolerance except with 4 mV of latch sensitivity, where two trims ended 3 LSB off (the
  search can't see inside the latch's dead band). At CTLE 12 and above tap 1 needs 30 to 31,
  the end of its range.
- synthesis (yosys `synth`, generic gates, not the kit's cells): about 4,300 cells, no latch,
  `check -assert` clean.

Not run: the kit's OpenROAD flow (its timing, routing and power rows are open), and the bench
at the slow and fast corners' parameter sets (the bench has no corners; train() serves the
model's pipeline there).
