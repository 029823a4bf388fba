# crestrx

crestrx is a 10 Gb/s NRZ backplane receiver lane for IHP SG13G2: pad to a 32-bit CMOS word at
312.5 MHz on transistors, and to a 64-bit word at 156.25 MHz through the logic's 2:1 retime. The
data path is HBT CML at 2.5 V; bias, trims and control are 1.2 V CMOS; both ±5 %, 0 to 100 °C.
Its slicers' offsets are to be calibrated in the background at the common mode each slicer
really sees: a spare slicer takes over one position in rotation, and the freed one is shorted at
a replica of its summer's common mode and auto-zeroed there.

What this tree holds:
- the lane's first cut, every block of the data path as transistors, carrying PRBS7 through
  the project's channel at the typical corner, on hand codes; the CMOS deserialiser is now of
  static flip-flops;
- the logic `crestrx_ctrl` (rtl/, SystemVerilog): retime, sequencer with time-outs, SS-LMS,
  the spare's rotation, PRBS7/PRBS31, registers, low-power mode; its cocotb bench closes every
  loop around the model ([docs/logic.md](docs/logic.md));
- the model (model/, numpy and scipy): bit by bit, peak distortion, bathtub, the CTLE code and
  clock phase it picks, the pipeline that trains the logic on it ([docs/model.md](docs/model.md)).

Not in this tree's lane: the second cut of the data path (CTLE gain plan, DFE half, latches,
replicas and monitors, the offset bench), which is block-benched in commit 0f28584 but with
which the whole lane has no operating point yet ([docs/attempts/prbs-1.md](docs/attempts/prbs-1.md)).
So the lane still runs on hand codes, not on the codes the logic finds on the model. The
layout, the flow, the low-power lane, the circuit faults and the datasheet are not built.
`signoff/pending` lists every open row and part.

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

Figures from the clean-clone `.ci/run` of 2026-12-19 (its `signoff run signoff/crestrx.toml`,
on commit b2dc687, whose circuits and benches this tree keeps), on the schematic netlists: no
block is drawn yet, so nothing here is from an extracted layout. The lane run is one ngspice
transient of the whole receiver: transmitter, channel, pads, every block of the data path and
the CMOS deserialiser as transistors, 380 bits of PRBS7 (38 ns) of which the first three 32-bit
words are start-up, on hand codes (docs/codes.md: ctle 10, tap1 26, tap2 -5; clock delay 68 ps
at tt). A short run proves no low error rate: the bit counts are given.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| PRBS7 bit errors at 10 Gb/s through the channel (`prbs_tt`) | 0 | 0 errors in 288 bits compared | tt | schematic, lane run |
| bits compared after settling (`bits_tt`) | ≥ 254 | 288 | tt | schematic, lane run |
| eye at the summer output, worse half, on the bit each half decides | ≥ 50 mVppd, ≥ 0.4 UI | 221.4 mVppd, 0.931 UI | tt | schematic, lane run |
| energy, full mode, pads to the 32-bit word, clock buffers included, over the compared bits | ≤ 15 pJ/bit | 10.58 pJ/bit (stretch 10: missed) | tt | schematic, lane run |
| the lane at the slow corner | as above | 36 errors in 256 bits; eye 74.9 mVppd, 0.573 UI; 9.34 pJ/bit (the tt codes, clock delay 34 ps: the even eye's centre lies 84 ps before its sampling edge) | slow | schematic, lane run: pending |
| the lane at the fast corner | as above | no result: the first step of its start (the operating point without the deserialiser) does not converge | fast | pending |
| input return loss, 10 MHz to 5 GHz | ≥ 10 dB | 12.09 dB worst (slow); 13.12 tt, 13.80 fast | tt, slow, fast | schematic, block bench |
| CTLE boost at 5 GHz, code 0 | ≤ 1 dB | 0.17 dB worst (slow); 0.06 tt, -0.03 fast | tt, slow, fast | schematic, block bench |
| CTLE boost at 5 GHz, code 15 | ≥ 6 dB | 8.37 dB worst (slow); 8.89 tt, 9.08 fast | tt, slow, fast | schematic, block bench |
| logic bench around the model (`logic_bench`, `logic_cases`) | 0 failures, ≥ 5 cases | 0 failures in 8 cases | tt | logic on the model |
| output bits unknown after reset in Icarus (`reset_unknowns`) | 0 | 0 (162 output bits) | tt | logic |

By hand, not in CI (model, on the committed typical-corner parameter set, which was measured on
the second-cut cells: docs/model.md): the model picks CTLE 14 and a clock delay of 73.4 ps; the
logic trains in 8.08 us (training_time's limit is 100 us); the model's summer eye is
112.8 mVppd, 0.916 UI; h_margin 0.66 UI at an estimated 1e-12 assuming 1 ps rms jitter and 1 mV
rms noise. These are not figures of this tree's lane.

Plots: [channel loss](docs/plots/channel_loss.png), [summer eyes at tt](docs/plots/eye_tt.png)
(the eye plot is from an earlier tt lane run of the first cut, plot_eye.py's best-phase fold).

CI's wall time on this 8-core machine: about 45 minutes (the clean-clone `.ci/run` of 2026-12-19, 08:50 to 09:34 UTC), of which 2,435 s are the spec check, nearly all of it the lane at three corners side by side (the slow corner the longest, about 40 minutes); the fault check took 141 s. CI aims at 30 minutes.

## Set-up and use

On a fresh machine of this kind (Debian 13, with the kit under `$PDK_ROOT`, and ngspice 45,
xschem, Icarus Verilog, `signoff` and a python3 with pip on PATH), from the project's root,
two commands do all the set-up, with any HOME, even an empty one:

    make setup                 # the pinned Python packages of requirements.txt, by pip, into the python3 on PATH
    make cells                 # netlist every xschem leaf cell into build/cells/

Then:

    make test                  # the project's own tests (pytest; runs make setup first)
    make logic                 # the logic: yosys synthesis check, then its bench (signoff sim)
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
| `benches/lane/` | the lane bench, its transmitter and its measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `rtl/` | the logic `crestrx_ctrl` (SystemVerilog, one module a file) and its cocotb benches (`rtl/bench/`) |
| `model/` | the Python model: plant, peak distortion, bathtub, pipeline |
| `docs/` | architecture, logic, model, notes on design failures, attempts at missed rows, plots |
| `tests/` | the project's own tests; `tests/cases/` inputs the project writes, `tests/faults/` planted bugs |
