# crestrx_ctrl: the lane's logic

SystemVerilog in `rtl/`, one module a file. It takes the lane's `d[31:0]`, `mon[4:0]` and
`ck312`, makes the word clock and the 64-bit word, trains the lane and keeps its slicers
calibrated in the background, checks PRBS7 and PRBS31, and has a register port.

| module | what |
|---|---|
| `crestrx_ctrl` | top: the blocks below, the `dlev` output (a flip-flop of its own, 0 while an error slicer is auto-zeroed or the monitors are checked) |
| `crestrx_retime` | clk312 side: `clk156` = clk312 / 2, the reset synchronisers of both clocks, capture of `d` and `mon`, `MON_LAG` alignment, 2:1 into `word[63:0]` and `mon2` on clk156 flip-flops |
| `crestrx_seq` | the sequencer: phases, time-outs, failure codes, rotation, `spare_pos`, `cal`, `pd_tap2`, `pd_err`, `train_done`, `train_fail` (every output registered) |
| `crestrx_search` | search of one trim code on its monitor bit by bracketing (five of them) |
| `crestrx_moncheck` | the monitors checked against the word's bits they are paired with, before SS-LMS |
| `crestrx_sslms` | sign-sign LMS of tap 1, tap 2 and dlev, with its convergence, pinned and correlation checks |
| `crestrx_prbs_next`, `crestrx_prbs_gen`, `crestrx_prbs_chk` | 64-bit PRBS step, generator, self-synchronising checker |
| `crestrx_regs` | the register port |

## Clocks, reset and the 2:1 retime
- `clk312` is the lane's `ck312`. `d` and `mon` are captured on its rising edge, which the
  lane puts in the middle of the 3.2 ns during which both are stable (cells/wordclk.sch: they
  change about 1.7 ns after a ck312 edge).
- `clk156` is a toggle flip-flop on `clk312`. The pair of successive 32-bit words is built on
  clk312 and loaded on the clk312 edge where `clk156` falls, so it is stable for a whole clk312
  period on both sides of the rising edge of `clk156` that takes it into `word[63:0]` and
  `mon2`, which are clk156 flip-flops: every path from `word` into the word-clock logic has a
  whole word period (6.4 ns). `word[31:0]` is the earlier word, so `word[0]` is the earliest
  bit. The crossing's timing and its SDC: [logic_timing.md](logic_timing.md).
- `mon` runs `MON_LAG` words ahead of `d` (the parameter `MON_LAG`, the model's
  `mon_lag_words`). `mon` is delayed by `MON_LAG` cycles (or `d` by `-MON_LAG` for a negative
  one) so that each monitor bit sits beside the word of `d` that carries its bit: bit
  `MON_BIT_E` for the even positions, bit `MON_BIT_O` for the odd ones (parameters of
  crestrx_ctrl, crestrx_moncheck and crestrx_sslms, which pairs each error sign with that bit and
  the two before it; the model's `mon_bit_e`, `mon_bit_o`, defaults 30, 31 and lag 0, the
  lane's, and the logic's defaults too; rtl/bench/sim.py builds the logic with the parameter
  set's values). The transistor lane's monitors carry bit 30 (D_e and the spare) and 31 (D_o)
  of the same word at tt, slow and fast (docs/calibration.md, The monitors). A lane whose
  monitors carry other places or another lag than the logic was built for fails training at the
  monitor check (below) instead of training on wrong pairs; the logic does not search for the
  places itself.
- `rst_n` is asynchronous. Two flip-flops on clk312 synchronise its release for the clk312 side
  (the retime), and two on clk156, cleared by that reset, for the word clock's logic, so each
  release is timed against its own clock. Every flip-flop is cleared by its own clock's
  synchronised reset: no output is x or z after reset (the reset test below), and there are no
  initial blocks. The word clock's logic leaves reset on the fourth rising edge of `clk156`
  after `rst_n` rises (two clk312 cycles, then two clk156 cycles): a register write before then
  is lost.

## The lines into the lane
Every line into the lane is the output of a flip-flop on `clk156` (the check in
`make logic-synth` fails where a gate drives one of these ports in the netlist synthesised on
the kit's cells: [logic_timing.md](logic_timing.md)). None is decoded by gates after its
flip-flop, so none can glitch through a state the sequencer passes.

| line | flip-flop | changes on |
|---|---|---|
| `spare_pos[2:0]`, `cal[4:0]`, `pd_tap2`, `pd_err` | crestrx_seq, decoded from the state and registered | the rising edge of clk156 one cycle after the state changes; all of them on the same edge |
| `dlev[5:0]` | crestrx_ctrl: SS-LMS's code, or 0 while `dlev_zero` | one clk156 edge after SS-LMS's code or `dlev_zero` (itself one after the state) |
| `tap1`, `tap2` | crestrx_sslms's codes (an override's value while held) | the rising edge of clk156 on which the code steps or the override is written |
| `trim_de` .. `trim_s` | crestrx_search's codes | the rising edge of clk156 on which the search steps, ends at its bracket's middle, restores its start, or an override is written |
| `ctle[3:0]` | crestrx_regs | the rising edge of clk156 with the register write |

The sequencer never moves `spare_pos` and `cal` on the same edge: each rotation state lasts at
least `SETTLE` (8) word cycles, so the lane's spare_dec sees one of them change at a time. When
`spare_pos` changes several bits at once (1 → 2, 4 → 1), `cal` is 0, so the selects
(`sel_de`, `sel_do`: spare_pos = 1 or 2 and cal0 or cal1) stay low; only the spare's own routing,
while it carries no position, may pass an intermediate value for the flip-flops' skew.

## Registers
A write takes effect on the rising edge of `clk156` with `reg_we` high; `reg_rdata` follows
`reg_addr` without a clock. Signed codes read sign-extended. Other addresses read 0.

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] mode: 0 full, 1 low power · [1] PRBS31 (0 PRBS7) · [2] PRBS loopback (the checker takes the generator) · [3] inject one error into the generator's output (write 1; self-clearing) · [4] clear `prbs_errors` (write 1; self-clearing) · [5] clear STATUS[15] (write 1; self-clearing) · [8] restart training (write 1; self-clearing) · [7:6], [15:9] reserved (a write with one set is refused) |
| 0x01 | STATUS | ro | [0] train_done · [1] train_fail · [2] prbs_lock · [3] PRBS inverted · [7:4] phase · [11:8] the phase that failed · [14:12] SS-LMS ended pinned at a rail {dlev, tap2, tap1} · [15] a write was refused (sticky until CTRL[5] or reset) |
| 0x02 | CTLE | rw | [3:0] the CTLE code; a write marks it valid ([15] reads the valid flag) |
| 0x03 | OVR_EN | rw | codes held against their loops: [0] tap1 [1] tap2 [2] dlev [3] trim_de [4] trim_do [5] trim_ee [6] trim_eo [7] trim_s |
| 0x04 .. 0x0B | OVR_* | rw | override values of tap1, tap2 ([5:0], signed), dlev ([5:0]), trim_de, trim_do, trim_ee, trim_eo, trim_s ([6:0], signed, −64..+63); a write also sets that code's OVR_EN bit |
| 0x10 .. 0x18 | codes | ro | in use: ctle, tap1, tap2, dlev, trim_de, trim_do, trim_ee, trim_eo, trim_s (the taps and trims sign-extended to 16 bits) |
| 0x19 | PINS | ro | [2:0] spare_pos · [7:3] cal · [8] pd_tap2 · [9] pd_err |
| 0x1A | FAIL | ro | [3:0] the failure code (below) · [8:4] the monitors that failed the monitor check (bit i: position i) |
| 0x20 | PRBS_ERR | ro | `prbs_errors` |

**Bad input.** A write is refused, changes nothing and sets STATUS[15] when its address is not
a writable one (an unknown address, or a read-only one: 0x01, 0x10 to 0x1A, 0x20), when its value
lies outside its field's range read as 16 bits (CTLE 0..15; OVR_EN 0..255; the tap overrides
−32..31 and the trim overrides −64..63 in two's complement, so 0xFFE0 is −32 and 0x0020 is
refused; dlev 0..63), or when CTRL has a reserved bit set. A restart (CTRL[8]) at any time,
during training too, takes effect on the next word cycle: the sequencer goes back to phase 0,
clears train_done, train_fail, the failed phase, the failure code and the monitor flags, and
trains again from the trim (the codes start again from their start values, held ones excepted).
The lane's data stop being valid until training ends again (the foreground trim shorts every
slicer).

Phase numbers: 0 start, 1 trim, 2 CTLE, 9 monitor check, 3 LMS, 4 rotation: spare placed,
5 spare auto-zero, 6 spare released, 7 spare carries the position / freed slicer auto-zeroed,
8 back, 15 fail (9 is the number of the phase added after 3 to 8; it runs before LMS).

An override holds its code whatever the loop would do (the loop's register follows the
override, so releasing it lets the loop go on from there). The CTLE code has no loop: the
CTLE register is the code, written by the model's pipeline (rtl/bench/train.py) or by hand.
A held dlev is still driven 0 while an error slicer is auto-zeroed or the monitors are checked.

## Training sequence, time-outs and failures
Time-outs are in word cycles of 6.4 ns (parameters of `crestrx_ctrl`). Each failure sets
`train_fail`, records the phase in STATUS[11:8] and its cause in FAIL[3:0], and parks the lane
in phase 15 (spare_pos 0, cal 0, the codes as they were) until a restart or a reset; a failure
in a rotation step first hands the position back (cal 0 for 8 cycles, then spare_pos 0), and
the failed auto-zero's code goes back to the one it had before the step. A failure in the
background, after train_done, sets train_fail too (train_done stays).

| phase | what | ends when | failure (FAIL[3:0]) |
|---|---|---|---|
| trim (1) | foreground trim: `spare_pos` 0, `cal` = 11111 (each position shorted at its own summer's replica common mode), `dlev` 0; the five trim searches run together | every search has bracketed its code | 1: `TMO_TRIM` 1024 cycles (6.55 us) without it |
| CTLE (2) | the CTLE code from the register | the code was written, 8 cycles passed, and the data show both values at the even and at the odd bits | 2: `TMO_CTLE` 1024 (6.55 us) |
| monitor check (9) | every slicer on data (`cal` 0, `spare_pos` 0), `dlev` 0; 8 cycles, then `MCHK_WIN` 256 cycles counted | the window is over and every monitor agreed | 3: a monitor disagreed with its bit more than `MCHK_MAX` 64 times in 512 samples (FAIL[8:4] says which) |
| LMS (3) | SS-LMS on tap 1, tap 2 and dlev | every free code converged in one window | 5: a code pinned at a rail; 6: the error sign does not follow the data; 4: `TMO_LMS` 8192 (52.4 us) |
| rotation (4 to 8) | the first round of the background calibration (below) | the last position is back | 7: `TMO_AZ` 512 (3.3 us) on an auto-zero |

The first round of the rotation raises `train_done`; the rotation then goes on. The longest a
training can take before it ends one way or the other in full mode is the sum of the phases'
limits: 1 + 1024 (trim) + 1024 (CTLE) + 8 + 256 + 2 (monitor check) + 8192 (LMS) + 4 × (8 +
512 + 8 + 512 + 8) (rotation) = 14,699 word cycles, 94.1 us, plus the 4 cycles of reset
release: a failure is reported within the specification's 100 us of training.

**Trim search** (`crestrx_search`). With `cal[i]` high position i decides the sign of its
offset against its trim: `mon[i]` = 1 asks for a higher code. Each step waits `BLANK` word
cycles (the code's way through the registered line, the lane, the monitor and the retime:
`(|MON_LAG| + 1)/2 + 4`), then counts the ones among the 16 monitor samples of 8 word cycles.
- A window is *decisive* only when it is saturated: at least 15 ones ("raise") or at most 1
  ("lower"), `SAT` = 1. Anything in between decides nothing: it is no reversal and sets no
  direction, so a window of exactly half ones, a monitor that alternates from word to word
  (8 of 16) and one of pure noise (15 or more of 16 by chance about once in 2,000 windows, and
  then in a random direction) move nothing. Why saturated and not the majority: inside the
  latch's dead band (its sensitivity and hysteresis) the decisions carry no sign; the monitor
  carries one decision in 16 of its slicer, so a latch that alternates from decision to
  decision looks constant on it (its phase set by noise), and a majority then reads a sign that
  is not there. Outside the dead band by about three noise sigmas the latch decides every time
  the same way, and the window saturates.
- The code sweeps by one a window in its direction (up until a window has been decisive) and
  turns round on a decisive window of the other sign (a reversal). It keeps the highest code
  that read "raise" (lo) and the lowest that read "lower" (hi). Outside the dead band lo < hi;
  where the aliased decisions saturate inside it, lo and hi overlap by the dead band. Either
  way the offset is cancelled near their middle, since the dead band lies about the offset.
- After `REV` = 2 reversals (both ends seen, the second after a whole crossing) the code is
  set to (lo + hi + 1) >> 1 and done rises: a code between codes the sweep went through.
- A monitor that never saturates sweeps the code to a rail, and so does an offset beyond the
  trim range or a dead trim DAC: done never rises and the phase's time-out fires. The search
  never ends done on a code it did not sweep past.
- A search abandoned before done (its phase timed out) puts the code back to the one it had
  when it began: a failed auto-zero leaves the slicer as it was.
The trim code is 7 bits, two's complement, −64..+63 (`crestrx_search` parameter `W` = 7;
cells/trim_dac.sch). Time: a window is `BLANK` + 8 = 12 word cycles at `MON_LAG` 0; from the
start code 0 to an offset of 50 codes, over its dead band and back costs about (50 + 2 × 8) ×
12 = 792 cycles (5.1 us), inside `TMO_TRIM` 1024. A rotation step's auto-zero starts from the
code in use, inside the dead band: up to its "lower" side, down across to its "raise" side and
up again, about 3 × 8 windows, 288 cycles, inside `TMO_AZ` 512.

**Monitor check** (`crestrx_moncheck`). Before SS-LMS pairs the error signs with the word's
bits, the logic checks that each monitor carries the bit it is paired with. With every slicer on
data and `dlev` 0, D_e, E_e and the spare (on summer e at spare_pos 0) decide the even bits and
D_o, E_o the odd ones, so each monitor must equal bit `MON_BIT_E` or `MON_BIT_O` of its word.
Limit: at most 64 disagreements in 512 samples (12.5 %). Why: a monitor that carries its bit
disagrees only where the summer output falls inside a latch's dead band (0 of 512 at every
position on the typical, slow and fast corners' parameter sets at their CTLE codes, taps 0:
Icarus on the model, 2026-12-22); one at another bit place or lag, or that alternates, is stuck
or is noise, disagrees about half the time (258 of 512 measured with the place or the lag moved),
so 64 sits far from both (for a monitor with no relation to its bit, 64 or fewer of 512 is
17 sigma below its mean).

**SS-LMS** (`crestrx_sslms`). Each word gives four error samples, E_e and E_o of both 32-bit
words. A sample counts when its data bit is 1 (the error slicers' threshold is +dlev); with the
error sign e (1: above dlev) and the data decisions b(k-1), b(k-2) before the bit:
dlev += e ? +1 : -1, tap1 += (e == b(k-1)) ? +1 : -1, tap2 += (e == b(k-2)) ? +1 : -1
(a positive tap code cancels positive post-cursor ISI). The votes are integrated, and a code
steps by one when its sum reaches ±16. Time runs in windows of `LMS_WIN` = 512 word cycles.
- **Converged** (done): at the end of a window in which every code that is not held stepped
  both up and down and stayed within `LMS_BAND` = 3 codes. A code that walks (steps one way), or
  does not step at all (its votes cancel: no information), has not converged. Why these
  figures: at a code's optimum its votes are a random walk of about two samples a word cycle,
  which reaches ±16 in about 256 votes, 128 cycles, so a window of 512 holds about four steps,
  and the restoring pull about the optimum keeps them within one or two codes (the typical, slow
  and fast sets converged in their second window, the codes within 2 of the first's: Icarus on
  the model, 2026-12-22).
- **Pinned** (failure 5): a code at the end of its range with `LMS_REV` = 3 steps in a row
  asking beyond it (STATUS[14:12] says which). A level DAC too short for the eye, or a tap that
  cannot cancel its cursor, gives wrong codes whatever else converges.
- **Uncorrelated** (failure 6): in a window, more than 1/8 of the samples whose data bit is 0
  read e = 1. The error slicer's threshold is +dlev, above a data 0 by the whole eye, so a
  working error slicer says 0 there (0 of about 1,010 such samples a window on the three
  corners' sets); an error sign that alternates, is stuck at 1 or is noise reads 1 on about half
  of them, and one paired with the wrong bit on about a quarter.
- **Time-out** (failure 4): a walk that neither converges nor fails within `TMO_LMS`.
A held code (override) counts as converged.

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
LSB at most; one that fails leaves it as it was.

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

On the typical corner's set and CTLE code as the model's pipeline ran them in the clean-clone
rehearsal of commit 45fa66a (CTLE 14): train_done at 16.01 us, CTRL[0] written at 16.03 us, the
first low-power step (p = 2, D_o) at 17.67 us, codes tap 1 9, tap 2 −2, dlev 14 kept, trims 0,
then spare_pos 1 and 2 only and `pd_tap2` = `pd_err` = 1 throughout (lp_switch.LowPowerSwitch,
2026-12-22, Icarus on the model, commit 98ba78a's RTL; tests/test_lane_lp.py runs it).

**The two lanes at tt** (the clean-clone CI rehearsal of commit 18d3dfc, `.ci/run`, 2026-12-22
05:15 to 05:45 UTC: the benches `lane` and `lane_lp` at tt, side by side with the rest;
transistors: both dfe_half the drawn half's extraction, the other blocks schematic; one run of
380 bits each, 288 compared: no low error rate is shown). The lane benches' pipeline runs its
block benches on the extracted half, so its codes differ from the model bench's (below). At tt
the logic of this commit trained the same codes as the logic before it, so every figure below
equals that of the runs of commit 031fde8 but the training's times:

| | `lane` (full mode) | `lane_lp` (low power) |
|---|---|---|
| codes the logic drove | CTLE 14, tap 1 11, tap 2 −2, dlev 13, trims 0, pd 0 / 0 | the same codes (tap 2 −2 and dlev 13 on the pins, parked), pd_tap2 = pd_err = 1; train_done at 11.93 us in full mode, low power written at 11.95 us, first low-power step (p = 2) at 12.75 us |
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
mismatched bits while locked, saturating. The checker is pipelined in four stages (the mismatch
vector, four 16-bit counts, their sum, the saturating add), so a word's mismatches reach
`prbs_errors` 3 word cycles after the word, and lock rises one cycle after the locking word; the
words in flight when the lock drops or `clear` is written are not counted (its header gives the
rules; tests/test_logic_prbs.py checks them). The generator runs only in loopback (CTRL[2]),
where it feeds the checker as a self-test; the lane has no transmitter of its own to drive.

## Benches
`make logic` runs `make logic-synth` (synthesis onto the kit's cells, no latch, and the check
that every line into the lane comes from a flip-flop: [logic_timing.md](logic_timing.md)) and
then `signoff sim signoff/crestrx.toml logic`, the bench `rtl/bench/logic_bench.py`: cocotb 2.1
on Icarus Verilog 13 with `model.plant.Lane` closing every loop (parameters
tests/cases/model_params_tt.json, each slicer's offset set to +12, −9, +15, −11 and +7 mV for
D_e, D_o, E_e, E_o and S, so that every trim must move from its start code 0, each its own way).
The plant is stepped once per clk312 cycle on the codes the logic drives (rtl/bench/rig.py),
seed 1. It prints a line per case and `failures`, `cases`, `reset_unknowns` and
`train_time_us`. `make logic-sta` times the synthesised netlist at the kit's slow and fast
corners (logic_timing.md). `make test` runs, besides the bench's own measurement tests
(tests/test_logic.py), unit tests of crestrx_search, crestrx_sslms, crestrx_moncheck,
crestrx_seq and crestrx_regs each built alone (tests/test_logic_units.py), of the PRBS checker
(tests/test_logic_prbs.py) and of the timing scripts (tests/test_logic_sta.py).

**What the unit tests catch.** 101 slips were planted one at a time in scratch copies of rtl/
(never in the tree; 2026-12-22, the unit tests run on each copy through `CRESTRX_UNIT_RTL`): a
sign, a comparison's edge, an off-by-one in a window or a time-out, a missing reset or clear, a
time-out removed or doubled, a search that stops early, a wrong bit place, an output left
combinational, a wrong failure code or priority, a register's range or layout. tests/test_logic_units.py
caught 98: search 18 of 19, SS-LMS 23 of 25, monitor check 8 of 8, sequencer 31 of 31, registers
18 of 18. Missed: `running` in crestrx_search ignoring hold and a rewrite of SS-LMS's `judge`,
both equivalent to the design (nothing observable changes); and SS-LMS's data-0 count taken one
cycle off its votes, an alignment its header does not fix. The scripts and logs of that run are
not committed. The sequencer's and the new code's slips ran on commit 7f9d500's RTL, the other
modules' on the RTL just before it (unchanged since for them).

**Expected codes** (logic_bench.expected_codes): the taps of the model's peak-distortion
analysis (model.pda.tap_codes: they cancel h_1 on tap 1's settled part and h_2), ±2; dlev at
h0 (or 63 beyond the level DAC's linear range), ±2; each trim the code that cancels its
slicer's offset, ±(1 + the latch's sensitivity in codes, rounded up): 1 on the measured set.
The bracket's middle does not widen with the latch's hysteresis, since the dead band lies about
the offset (trims within −0.32 to +0.68 codes of offset / step over 40 random sets of five
offsets within ±40 mV; −0.17 to +0.82 with ±10 mV of hysteresis; −1.55 to +2.47 with 4 mV of
sensitivity, where the latch decides at random); every expected trim is 5 codes or more from 0,
so a search that stops early, or never moves, fails.

| case | what it does | passes when |
|---|---|---|
| train_full | trains | train_done, no train_fail, within 100 us; every code within its tolerance of the expected; the monitor check's disagreements; 10 us more of rotation over all four positions without a breach of the make-before-break order (rig.check_rotation) and with the codes still within tolerance |
| cal_fail | D_o's offset at 1.5 × 64 codes of the trim step (beyond the 7-bit trim's reach) | failure 1 at `TMO_TRIM` + 1 cycles after the trim began (±2); D_o's code back at its start, the others trained; never train_done |
| cal_fail_dead | E_e's trim DAC dead (1 uV a code) with 8 mV of offset | the same, on E_e |
| no_ctle | the CTLE code is never written | failure 2 at `TMO_CTLE` + 1 cycles after the CTLE phase began; then a restart clears the failure and trains |
| lms_timeout | a second build of the logic with `TMO_LMS` = 256, shorter than SS-LMS's first window (the time-outs are the logic's parameters) | failure 4 at 257 cycles into LMS |
| mon_place | the plant's even monitors at bit 28, the logic built for 30 | failure 3 at the monitor check, FAIL[8:4] = D_e, E_e, S exactly |
| mon_lag | the plant's monitors one word later (lag 1), the logic built for 0 | failure 3, all five positions |
| trim_mon_alt, trim_mon_noise | during the foreground trim, mon[1] (D_o) alternates from word to word / mon[3] (E_o) is noise (seeded) | failure 1 at the trim's time-out: no false done; the code back at its start |
| az_mon_alt | during D_e's auto-zero in the rotation (phase 7, spare_pos 1), mon[0] alternates | failure 7 at `TMO_AZ` + 1; the position handed back (pins (1, cal0) → (1, 0) → (0, 0)); D_e's trim back at its code before the step |
| az_spare_noise | during the spare's auto-zero (phase 5), mon[4] is noise | failure 7; the spare's trim back at its code before the step |
| lms_err_alt | during SS-LMS, mon[2] and mon[3] alternate from word to word | failure 6 (uncorrelated) at the first window's end: half the data-0 samples read 1; dlev's votes cancel, so nothing pins |
| lms_err_one | during SS-LMS, mon[2] and mon[3] stuck at 1 | failure 5 (dlev pinned at 63): dlev climbs a code about every 8 cycles and pins before the first window ends |
| lms_err_noise | during SS-LMS, mon[2] and mon[3] noise | failure 6 at the first window's end |
| lms_pinned_provisional | model/provisional.py's set, whose level DAC is linear to 24 codes only, below the bit's level | failure 5 with dlev pinned (STATUS[14:12]) |
| low_power | trained in low-power mode | codes near expected, tap 1, tap 2, dlev and ctle unchanged 20 us after train_done, pd_tap2 and pd_err high throughout the background, spare_pos only 1 and 2, PRBS7 locked with 0 errors |
| prbs7, prbs31 | after training, the plant's PRBS; then loopback | the checker locks with 0 errors over 3000 words (192,000 bits), one flipped bit of d counts exactly 1; in loopback 0 errors and one injected error counts 1 |
| overrides | tap 1 held at 12 and trim_do at −5 through a training; then OVR_EN = 0 and a restart (between rotation steps) | both held, the others trained, every code read back as driven; then all codes to their expected values |
| overrides_all | all eight overrides held away from their trained codes (tap1 5, tap2 −4, dlev 18, trims 3, −1, 5, −2, −1) | each on its pin on every cycle of the training and 10 us of rotation (dlev 0 only where it must be driven 0) and read back; after OVR_EN = 0 without a restart the trims return to their trained codes through the rotation's auto-zero while the taps and dlev stay (no loop runs them in the background); after a restart everything trains to its expected code |
| reg_port | 32 writes that must be refused (unknown and read-only addresses, every field out of range, CTRL's reserved bits) and 18 at the edges of the ranges that must be taken; a restart written during SS-LMS | each refused write changes no rw register and sets STATUS[15], CTRL[5] clears it, none restarts; the accepted ones take; after the restart the phases go start, trim, ... and end train_done with the expected codes and no failure |
| restart_in_rotation | a restart written while D_e is handed over (phase 7) | the pins go (1, cal0) → (1, 0) → (0, 0) → (0, 11111): the position handed back before the trim, no breach of the make-before-break order |

The reset test (`rtl/bench/reset_tb.py`) holds `rst_n` low for 8 clk312 cycles with the inputs
at 0, then releases it, and samples every output bit (167 bits, `reg_rdata` across the
addresses) at every clk312 cycle from the fourth cycle of reset to 400 cycles after the
release; a bit ever x or z counts once (`reset_unknowns`).

`rtl/bench/train.py` gives `train()` to the model's pipeline (one training, a few CPU
seconds). A planted slip (`tests/faults/logic_lms_sign.patch`: tap 1's sign-sign update with
the error sign inverted) must fail the bench's row `logic_bench`; on a copy of commit c9145d0 with
it, 12 of the 22 cases failed (tap 1 walks to its rail: failure 5; `python3
rtl/bench/logic_bench.py` in the copy, 2026-12-22).

## Results
**The bench** (`python3 rtl/bench/logic_bench.py`, 2026-12-22, commit 090cc5a; logic on the
model, the measured typical-corner set with the offsets above, CTLE 8): `failures = 0`,
`cases = 22`, `reset_unknowns = 0` (167 output bits), `train_time_us = 16.539`; about 95 s on
one core. The same four figures in the clean-clone CI rehearsal of commit 18d3dfc (the bench
`logic` under `signoff run`, 90 s), rows logic_bench, logic_cases and reset_unknowns met, and
the planted slip caught there (faults PASS).
- train_full: trim 0.02 to 1.65 us, CTLE to 1.71, monitor check to 3.41 (0 disagreements in 512
  samples at every position), SS-LMS to 9.99 (converged in its second window), first rotation
  round to train_done at 16.54 us. Codes tap 1 10, tap 2 1, dlev 12, trims 9, −7, 12, −8, 6
  against the expected 11 ± 2, 2 ± 2, 12 ± 2, 9, −7, 11, −8, 5 (± 1); the same after 10 us of
  rotation.
- Failures: cal_fail, cal_fail_dead, trim_mon_alt, trim_mon_noise: code 1 at 6.58 us (1025
  cycles), the stuck search at +63, then back to 0; no_ctle: code 2 at 8.21 us; lms_timeout:
  code 4 after 257 cycles of LMS; mon_place: code 3 with 257 of 512 disagreements at D_e, E_e
  and S, 0 at D_o and E_o; mon_lag: code 3, 258 of 512 at all five; az_mon_alt: code 7 after
  513 cycles, D_e's trim 9 → 51 → 9; az_spare_noise: code 7, the spare's trim 6 → 48 → 6;
  lms_err_alt and lms_err_noise: code 6 after 515 cycles of LMS; lms_err_one: code 5 after
  288 cycles, dlev at 63; lms_pinned_provisional: code 5 after 480 cycles, dlev at 63.
- overrides_all: held on the pins throughout; released without a restart, the trims back at
  their trained codes after 4.6, 6.5, 8.8, 2.6 and 1.3 us of rotation.
- PRBS7 and PRBS31: 0 errors in 192,000 bits each on the model, one flipped bit counted as 1.

**train() on the three corners' parameter sets** as the model's pipeline ran it in the
clean-clone rehearsal of commit 45fa66a (the sets and CTLE codes of its model bench's
`logic_train`; Icarus on the model, 2026-12-22, commit 98ba78a's RTL): train_done at 16.01 /
12.62 / 16.01 us at tt / slow / fast (11.61 / 8.12 / 13.20 on the logic before these changes);
codes tap 1 9 / 10 / 7, tap 2 −2 / −3 / −2, dlev 14 / 13 / 15, every trim 0 (their offsets are
−0.75, +0.09 and −0.77 mV, under one code; the logic before ended its trims at −2 to +1).

**Timing** (`make logic-synth && make logic-sta`, 2026-12-22 05:40 UTC, commit 120d24f; the
netlist synthesised onto the kit's cells, no placement, the Liberty's 1k wire-load model, ideal
clocks, `set_timing_derate -early 0.95 -late 1.05`; OpenSTA 3.1.0):

| corner (Liberty) | worst setup slack | worst hold slack |
|---|---|---|
| slow (sg13g2_stdcell_slow_1p08V_125C) | 0.879 ns (d[0] → its capture flip-flop, against the 2.0 ns input budget) | 0.219 ns (reset synchroniser) |
| fast (sg13g2_stdcell_fast_1p32V_m40C) | 0.988 ns (the same path) | 0.045 ns (reset synchroniser) |

The word clock's register-to-register paths have at least 1.72 ns at slow (the PRBS checker's
error count). The SDC, each constraint's reason, and what this does not cover (placement, clock
tree, routing: the flow's rows): [logic_timing.md](logic_timing.md).

Not run: the kit's OpenROAD flow (placement, clock tree, routing: its timing, routing and power
rows are open), and the bench at the slow and fast corners' parameter sets (the bench has no
corners; train() serves the model's pipeline there).
