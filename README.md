# crestrx

crestrx is a 10 Gb/s NRZ backplane receiver lane for IHP SG13G2: pad to a 32-bit CMOS word at
312.5 MHz on transistors, and to a 64-bit word at 156.25 MHz through the logic's 2:1 retime. The
data path is HBT CML at 2.5 V; bias, trims and control are 1.2 V CMOS; both ±5 %, 0 to 100 °C.
Its slicers' offsets are to be calibrated in the background at the common mode each slicer
really sees: a spare slicer takes over one position in rotation, and the freed one is shorted at
a replica of its summer's common mode and auto-zeroed there.

What this tree holds:
- the lane's second cut, every block as transistors: the CTLE's gain plan, the pads' wire
  estimate, the half-rate DFE halves (dfe_half: summer, tap DACs, tap-1 selector, lat_in1, data
  latch and L2), the latches with their trim steering and neutralisation, the spare with its
  make-before-break decoder, both summer replicas (cm_replica) and the five monitors (mon), the
  CMOS deserialiser of static flip-flops. It carries PRBS7 through the project's channel at tt,
  slow and fast, on the model's typical-corner codes ([docs/attempts/prbs-2.md](docs/attempts/prbs-2.md));
- the lane bench's start: the whole lane has no DC operating point in ngspice, so the bench
  solves it in partitions with the HBTs' self-heating off and holds the joined solution while
  the lane's own run, on the kit's real models, starts
  ([docs/notes/lane-partitioned-start.md](docs/notes/lane-partitioned-start.md));
- the slicers' offset bench: each position's offset before and after the logic's trim, at the
  common mode its replica gives, 10 mismatch samples at 0 and 100 °C
  ([docs/calibration.md](docs/calibration.md));
- the DFE half's tap-1 loop bench (signoff/crestrx_dfe.toml), on the schematic;
- the logic `crestrx_ctrl` (rtl/, SystemVerilog): retime, sequencer with time-outs, SS-LMS,
  the spare's rotation, PRBS7/PRBS31, registers, low-power mode; its cocotb bench closes every
  loop around the model ([docs/logic.md](docs/logic.md));
- the model (model/, numpy and scipy): its block benches on this tree's cells, bit by bit, peak
  distortion, bathtub, the CTLE code and clock phase it picks, the pipeline that trains the
  logic on it ([docs/model.md](docs/model.md)); its bench runs outside CI (`make model`).

Not done: the lane does not yet run on the codes the model finds at its own corner (it runs
on the typical corner's at every corner); the model's bench fails at slow; the tap-1 loop
misses its 80 ps at slow; the layout, the flow, the low-power lane, the circuit faults and the
datasheet are not built. `signoff/pending` lists every open row and part.

```
 rxp ─┤pad+ESD├─┐                   ┌─ dfe_sum e ─┬─ lat_in ─ D_e ─ L2 ─┬─ tap 2 (e) ─┐
               ├─ rx_term ─ ctle ───┤             ├─ lat_in ─ E_e (±dlev)│             │
 rxn ─┤pad+ESD├─┘                   │   tap 1 ◄── tap_sel ◄─ D_o | S     └─ data_sel ─ demux e ─┐
                                    ├─ dfe_sum o ── (mirror, on the other clock edge)          │
                                    └─ spare S: lat_in (summer e or o, or cm) ─ latch ─ L2     │
   ck 5 GHz ─ clk_buf ─ samplers, L2s, cml_div2 ÷2 ÷2      1:4 CML per half → 8 × 1.25 Gb/s ◄─┘
   iref ─ bias ─ every tail current, vtt               cml2cmos ×9 → deser4 ×8 → d[31:0], ck312
```
Blocks, levels, ports and clocking: [docs/architecture.md](docs/architecture.md).

## Results

Design runs of 2026-12-19 on the schematic netlists (no block is drawn, so nothing here is from
an extracted layout), each `signoff sim signoff/crestrx.toml BENCH --corner C` (or
`signoff/crestrx_dfe.toml`, or `benches/model/model.toml` for the model) in the work tree of the
commits named; the clean-clone CI run's figures follow below the table. The lane run is one
ngspice transient of the whole receiver: transmitter, channel, pads, every block of the data
path and the CMOS deserialiser as transistors, 380 bits of PRBS7 (412 since commit 3f0673b), of
which the first three 32-bit words are start-up, on the model's typical-corner codes (CTLE 14,
tap 1 = 7, tap 2 = -3, dlev 14, trims 0, clock delay 73.4 ps) at every corner. A short run
proves no low error rate: the bit counts are given.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| PRBS7 bit errors through the channel (`prbs`, `prbs_tt`) | 0 | 0 in 288 bits (tt, 412-bit run, commit 3f0673b); 0 in 256 (slow), 0 in 288 (fast) (380-bit runs, commit 0c88ca9) | tt, slow, fast | schematic, lane runs |
| bits compared after settling (`bits`, `bits_tt`) | ≥ 254 | 288 / 256 / 288 | tt, slow, fast | as above |
| eye at the summer output, worse half, on the bit each half decides | ≥ 50 mVppd, ≥ 0.4 UI | 109.5 mVppd, 0.981 UI / 103.3, 1.001 / 104.7, 0.945 | tt, slow, fast | as above |
| energy, full mode, pads to the 32-bit word, clock buffers included | ≤ 15 pJ/bit | 11.63 pJ/bit (stretch 10: missed); 10.22 slow, 13.32 fast | tt | as above |
| monitors against d (not a row) | | mon0 and mon4 (D_e, S) carry bit 24 of the word one later at tt (0 of 16 bits disagree), but bit 30 at fast and bit 26 three words earlier at slow: the bit moves with the corner (signoff/pending: mon) | tt, slow, fast | schematic, lane runs of the CI run |
| residual slicer offset after trim, at the replica common mode (`offset_trimmed`) | ≤ 6 mV | 1.26 mV worst; before trim 17.6 mV worst; at a fixed common mode 1.24 mV | tt, 10 samples at 0 and 100 °C | schematic with mismatch, offset bench (docs/calibration.md) |
| tap-1 loop settled at the decision (`tap1_loop`, crestrx_dfe) | ≤ 80 ps | 68.4 / **85.3** / 53.5 ps: missed at slow (three attempts recorded) | tt, slow, fast | schematic, dfe_loop |
| reset to trained on the model (`training_time`) | ≤ 100 us | 7.68 us (tt), 7.27 us (fast); slow: the model's trim bench fails | tt, fast | model bench, outside CI |
| input return loss, 10 MHz to 5 GHz | ≥ 10 dB | 11.04 dB worst (slow; 3 corners 11.04 to 12.62) | tt, slow, fast | schematic, block bench, CI run |
| CTLE boost at 5 GHz, code 0 / code 15 | ≤ 1 dB / ≥ 6 dB | 0.034 dB worst (slow) / 7.24 dB worst (slow) | tt, slow, fast | schematic, block bench, CI run |
| logic bench around the model (`logic_bench`, `logic_cases`), reset (`reset_unknowns`) | 0 failures, ≥ 5 cases; 0 | 0 failures in 8 cases; 0 | tt | logic on the model, CI run |

**The clean-clone CI run** (`.ci/run` on a fresh clone of commit 7c71c10, empty HOME, a fresh
venv, 8 cores, 2026-12-19 14:16 to 14:54 UTC): exit 0; `make test` 252 passed;
`signoff run signoff/crestrx.toml`: SIGNOFF OPEN, spec 14 of 25 items passed (1,742 s), faults
PASS (the logic fault caught, 72 s), lock PASS; `signoff run signoff/crestrx_dfe.toml`: SIGNOFF
OPEN (tap1_loop 68.4 / 85.3 / 53.5 ps, missed at slow; not drawn). Its lane runs (412 bits,
schematic, the typical corner's model codes): 0 errors in 288 / 288 / 320 bits at tt / slow /
fast; eye 109.5 mVppd, 0.981 UI / 103.3, 1.001 / 104.7, 0.945; 11.63 / 10.23 / 13.32 pJ/bit.
The offset bench's 20 runs: residual 0.66 to 1.26 mV, before trim 5.07 to 17.56 mV, at a fixed
common mode 0.55 to 1.24 mV. Wall time 37.9 minutes, 146 CPU minutes (user and system time of
the whole run); CI aims at 30 minutes: the lanes, about 30 minutes each side by side (9 of them
the held operating point), set it.

Plots: [channel loss](docs/plots/channel_loss.png), [summer eyes at tt](docs/plots/eye_tt.png)
(the eye plot is from an earlier tt lane run of the first cut, plot_eye.py's best-phase fold).

## Set-up and use

On a fresh machine of this kind (Debian 13, with the kit under `$PDK_ROOT`, and ngspice 45,
xschem, Icarus Verilog, `signoff` and a python3 with pip on PATH), from the project's root,
two commands do all the set-up, with any HOME, even an empty one:

    make setup                 # the pinned Python packages of requirements.txt, by pip, into the python3 on PATH
    make cells                 # netlist every xschem leaf cell into build/cells/

Then:

    make test                  # the project's own tests (pytest; runs make setup first)
    make logic                 # the logic: yosys synthesis check, then its bench (signoff sim)
    make model CORNER=tt       # the model's bench at one corner, outside CI (5 to 25 minutes)
    make lane                  # the lane at the typical corner (signoff sim, about 30 minutes;
                               #   it prints where its progress log is, as signoff shows nothing until the end)
    bash .ci/run               # everything CI does: set-up, build, test, sign off, the pending list

`make test` is the project's test command. `make setup` stops with pip's own error when an
install fails. A python3 that pip may not install into (Debian's own `/usr/bin/python3` is
"externally managed") takes a venv: `python3 -m venv DIR`, put `DIR/bin` first on PATH, then
`make setup`. `signoff` (the project's sign-off tool, installed on the machine; read
`signoff help`) judges the specification's rows: only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

Python packages (requirements.txt, from PyPI): numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2,
pytest 9.2.0, cocotb 2.1.0. Debian packages: none beyond the machine's own tools above (the
project installs nothing with apt).

## Layout of the project
| folder | what |
|---|---|
| `cells/` | xschem leaf cells (netlisted by `make cells` into `build/cells/`) |
| `spice/` | hand-written SPICE levels above the leaf cells, up to the lane `crestrx_lane` |
| `channel/` | the project's own backplane channel model |
| `benches/blocks/` | block benches (plain ngspice decks; `tools/rundeck.sh DECK CORNER` runs one by hand) |
| `benches/lane/` | the lane bench, its start (start.py), its transmitter and its measurements |
| `benches/dfe/` | the DFE half's tap-1 loop bench (signoff/crestrx_dfe.toml) |
| `benches/offset/` | the slicers' offset bench |
| `benches/model/` | the model's bench and its configuration outside CI (model.toml) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `rtl/` | the logic `crestrx_ctrl` (SystemVerilog, one module a file) and its cocotb benches (`rtl/bench/`) |
| `model/` | the Python model: plant, peak distortion, bathtub, pipeline |
| `docs/` | architecture, logic, model, notes on design failures, attempts at missed rows, plots |
| `tests/` | the project's own tests; `tests/cases/` inputs the project writes, `tests/faults/` planted bugs |
