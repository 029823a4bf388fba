# crestrx

crestrx is a 10 Gb/s NRZ backplane receiver lane for IHP SG13G2: pad to a 32-bit CMOS word at
312.5 MHz (a 64-bit word at 156.25 MHz once the logic's final 2:1 retiming lands). The data
path is HBT CML at 2.5 V; bias, trims and control are 1.2 V CMOS; both ±5 %, 0 to 100 °C. Its
slicers' offsets are to be calibrated in the background at the common mode each slicer really
sees: a spare slicer takes over one position in rotation, and the freed one is shorted at a
replica of its summer's common mode and auto-zeroed there.

This is the first cut: every block of the data path is transistors and the lane carries PRBS7
through the project's channel at the typical corner. The calibration loop (monitor, replica,
logic), the model, the layout and the flow are not built yet: `signoff/pending` lists every
open row and part.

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

Figures from `signoff` runs on the schematic netlists (no block is drawn yet: nothing here is
from an extracted layout). The lane run is one ngspice transient of the whole receiver:
transmitter, channel, pads, every block of the data path and the CMOS deserialiser as
transistors. A short run proves no low error rate: the bit counts are given.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| PRBS7 bit errors at 10 Gb/s through the channel (`prbs_tt`) | 0 | 0 errors in 320 bits compared | tt | schematic, lane run |
| bits compared after settling (`bits_tt`) | ≥ 254 | 320 | tt | schematic, lane run |
| eye at the summer output, worse half | ≥ 50 mVppd, ≥ 0.4 UI | 221 mVppd, 0.93 UI | tt | schematic, lane run |
| energy, full mode, pads to the 32-bit word, clock buffers included | ≤ 15 pJ/bit | 10.54 pJ/bit (stretch 10: missed) | tt | schematic, lane run |
| input return loss, 10 MHz to 5 GHz | ≥ 10 dB | 12.09 dB worst (slow) | tt, slow, fast | schematic, block bench |
| CTLE boost at 5 GHz, code 0 | ≤ 1 dB | 0.17 dB worst (slow) | tt, slow, fast | schematic, block bench |
| CTLE boost at 5 GHz, code 15 | ≥ 6 dB | 8.37 dB worst (slow) | tt, slow, fast | schematic, block bench |
| the lane at the slow corner | as above | 38 errors in 288 bits, eye 39 mVppd / 0.31 UI, 9.32 pJ/bit (codes and clock phase of tt) | slow | schematic, lane run: pending |
| the lane at the fast corner | as above | no result: its operating point does not converge yet | fast | pending |

The lane run is `signoff run` (CI) or `make lane`: 380 bits of PRBS7 (38 ns), of which the first
three 32-bit words are start-up; the codes are a first peak-distortion estimate
(docs/codes.md), not yet trained by the logic. Every figure in this table is from the clean-clone
`.ci/run` of 2026-12-19 (its `signoff run`, verdict SIGNOFF OPEN: all that failed is on the
pending list). Plots: [channel loss](docs/plots/channel_loss.png),
[summer eyes at tt](docs/plots/eye_tt.png).

Not built yet, and so not judged: the offset calibration (monitors, replica common mode, spare
rotation), the logic, the model, the low-power mode, the drawn block and the flow. Every such
row and part is listed, with its reason, in `signoff/pending`, which CI prints.

## Set-up and use

On a fresh machine of this kind (Debian 13, with the kit under `$PDK_ROOT`, and ngspice 45,
xschem, Icarus Verilog, `signoff` and a python3 with pip on PATH), from the project's root,
two commands do all the set-up, with any HOME, even an empty one:

    make setup                 # the pinned Python packages of requirements.txt, by pip, into the python3 on PATH
    make cells                 # netlist every xschem leaf cell into build/cells/

Then:

    make test                  # the project's own tests (pytest; runs make setup first)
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
| `docs/` | architecture, notes on design failures, plots |
| `tests/` | the project's own tests; `tests/cases/` inputs the project writes |
