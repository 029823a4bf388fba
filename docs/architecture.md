# crestrx lane architecture: blocks, levels and ports

This page is the contract between the blocks of the lane. Where it differs from the block list
that the product started from, the reason is given under "Differences".

## Signal path
```
rxp/rxn ─ rx_pad ×2 ─ rx_term ─ ctle ─┬─ dfe_sum e ─ lat_in D_e ─ latch D_e ─ L2 D_e ─ tap 2 (e), data_sel e
                                      │             lat_in E_e ─ latch E_e (trim + dlev)
                                      │   tap 1 (e) ◄─ tap_sel e ◄─ latch D_o | latch S
                                      ├─ dfe_sum o  (mirror, other clock edge)
                                      └─ spare S: lat_in S (summer e or o, or cm) ─ latch S (edge select) ─ L2 S
ck_p/ck_n 5 GHz ─ clk_buf ─ cka (samplers), ckb (L2s, divider) ─ cml_div2 5→2.5 ─ cml_div2 2.5→1.25
data_sel e/o ─ cml_demux12 (2.5 GHz, I for e, Q for o) ─ cml_demux12 ×4 (1.25 GHz) ─ 8 × 1.25 Gb/s
  ─ cml2cmos ×8 (a cml2cmos_l for the 1.25 GHz clock, and a second for the monitors') ─ deser4 ×8 with one wordclk ─ d[31:0], ck312
iref ─ bias ─ one 100 uA current into every ib / iref_in pin; vtt for the termination
```

## Supplies, corners, devices
- `vcc` 2.5 V ±5 % (HBT CML data and clock path), `vdd` 1.2 V ±5 % (bias, DACs, switches,
  CML-to-CMOS, CMOS deserialiser), `vss` 0 V; 0 to 100 °C. Corners: tt; slow = ss MOS, wcs R,
  C and HBT, vdd 1.14, vcc 2.375, 100 °C; fast = ff, bcs, vdd 1.26, vcc 2.625, 0 °C.
- HBTs: `npn13G2` (Nx 1 to 10). Measured here (tt, Vce 1.2 V, Nx=1): fT 260 GHz at 0.6 mA,
  320 GHz at 1.3 mA, peak 340 GHz near 2.3 to 2.9 mA. Every HBT keeps 0.4 V < Vce < 1.6 V
  at every corner (vcc up to 2.625 V, Vbe 0.75 V hot to 0.95 V cold), except the latch data and
  cross pairs of cml_demux12 and cml_div2 listed under open points; each cell says how. The
  0.4 V is the lower end of the model card's fitted Vce range, not a rating of the device.
- MOS: lv devices keep every terminal pair (|Vds|, |Vgs|, |Vgd| and the bulk pairs) ≤ 1.32 V at DC
  (the kit allows 1.5 V); any MOS whose drain or gate sits on a vcc-domain node above that uses
  `sg13_hv_nmos`/`sg13_hv_pmos` (L ≥ 0.45/0.40 um) or an hv cascode. That includes a node that
  only an unpowered path reaches: a deselected pair's tail (tap_sel's hv cascodes,
  docs/notes/tap_sel-off-tail-rating.md). The lane's bench `stress` (benches/lane/stress.py, row
  lv_rating) reads every lv MOS at the lane's operating point; short switching events are measured
  with benches/blocks/switch_stress.py against the kit's 1.5 V.
- Resistors are rppd (260 ohm/sq, 35 ohm.um per head; count the heads), capacitors cap_cmim.
- Wire loads: every net that leaves a cell carries an estimated wire capacitance inside the
  driving cell, an xschem `capa.sym` named `Cw...`, with its length estimate in a comment
  (0.1 fF/um of Metal2/Metal3 plus the vias). These are parasitic estimates, not circuit parts.
- Junction areas: MOS instances keep xschem's defaults (the kit computes areas from w, ng).

## Levels between blocks
| name | where | level |
|---|---|---|
| CML-H | outputs of latches, selectors, demux, summers, CTLE | load resistors to vcc; logic stages swing 250 mV single-ended (500 mVppd) ±20 % over corners, common mode vcc − 0.1 to vcc − 0.35 V; linear stages state their swing |
| CML-L | clocks into latches and dividers; outputs of clk_buf and cml_div2 | emitter-follower outputs: CML-H shifted down one Vbe, common mode about vcc − 1.0 V (±0.15 V over corners); ≥ 300 mVppd differential |
| CMOS | codes, selects, cml2cmos and deser4 outputs | 0 / vdd |
| bias current | every `ib` and `iref_in` pin | 100 uA flowing from the bias block into the pin; the pin is a diode-connected NMOS inside the block and sits at ≤ 0.75 V, so the bias block's PMOS outputs stay saturated at vdd = 1.14 V |

Codes are static CMOS levels; in a transistor bench each is fed from 0 or {vdd} through 1 kohm.
Code bits are separate pins `NAMEk`, bit 0 the LSB, listed LSB first. Signed codes are two's
complement (bit 5 the sign).

## Clocking
- `ck` is 5 GHz differential. The rising edge of ck (ck_p − ck_n going positive) samples the
  even half (e), the falling edge the odd half (o).
- `cml_latch` is transparent while ck_p > ck_n at its pins and holds while ck_p < ck_n, so it
  samples on the falling edge at its pins. D_e, E_e (sample on the rising edge of ck) get the
  clock swapped; D_o, E_o get it straight; each L2 gets the opposite of its first latch.
- Direct feedback: latch D_o → tap_sel e → dfe_sum e tap 1 → lat_in D_e → latch D_e must settle
  within 1 UI (100 ps) at the slow corner; likewise o from e. Tap 2 of summer e comes from L2 of
  D_e, which holds b(2k) through the whole next period.
- The demux's first level of each half samples that half's L2 output in the middle of its
  200 ps eye, with the divider's I phase for e and Q phase for o (or as the demux documents).
- All eight 1.25 Gb/s streams change just after the rising edge of ck1g25 (demux8 retimes its
  last level on it); each deser4 samples on the falling edge of its CMOS clock, half a 1.25 GHz
  period later. The clock reaches the CMOS side through cml2cmos_l (ck1g25 is at CML-L), the
  streams through cml2cmos, so their delays track (159 to 282 ps over the corners).
- wordclk counts on the falling edge of the CMOS clock, the shift registers' edge; its ckl
  (312.5 MHz) rises 395 / 548 / 299 ps after that edge (tt / slow / fast, deserlean_tb; a
  delay pair and a chain), between two shift-register updates, and loads every deser4's and every monitor's output
  register; ck312 rises in the middle of the 3.2 ns during which d[31:0] is stable
  (docs/notes/wordclk-ckl-shift-race.md).

## Ports (subcircuit port order = pin order in the schematic)
| block | ports | notes |
|---|---|---|
| `rx_pad` | `pad core vcc vss` | pad capacitance (cap_cmim, value stated) + the kit's ESD diodes, 200 fF of ESD per side |
| `rx_term` | `in_p in_n vtt vss` | 2 × 50 ohm rppd to the centre tap vtt, decoupled by cap_cmim. AC-couple the transmitter (the lane runs use 100 nF a side); vtt (0.8 vcc from bias_core's 1.6 kohm divider) is not to be driven |
| `ctle` | `in_p in_n out_p out_n ctle0 ctle1 ctle2 ctle3 ib vcc vdd vss` | degenerated HBT pair, switched emitter capacitance |
| `dfe_sum` | `in_p in_n t1_p t1_n t2_p t2_n out_p out_n it1p it1n it2p it2n ib vcc vss` | main pair + tap pairs on one load. Current in `it1p` with t1_p > t1_n pulls out_p down (a positive code cancels positive post-cursor ISI); `it1n` is the opposite pair |
| `tap_dac` | `code0..code5 pd iref_in it_p it_n vdd vss` | signed 6-bit: code ≥ 0 sinks code × I_lsb at it_p, code < 0 sinks |code| × I_lsb at it_n; `pd` high parks it (both off) |
| `tap_sel` | `a_p a_n b_p b_n sel out_p out_n ib vcc vdd vss` | static CML 2:1 (sel low: a), also used as data_sel |
| `lat_in` | `a_p a_n b_p b_n cm selb cal out_p out_n vcc vdd vss` | MOS switches: out follows a (selb low) or b (selb high); cal high opens both, ties both outputs to cm and shorts them to each other through lv PMOS of about 0.5 to 1 kohm, so the same latch devices are auto-zeroed with their clock running (lat_in1: the same with one input, for D and E positions) |
| `cml_latch` | `d_p d_n ck_p ck_n q_p q_n io_p io_n pd ib vcc vdd vss` | HBT CML latch; io_p/io_n take the trim DAC's sink currents at q_p/q_n; pd high parks it |
| `cml_latch_sel` | `d_p d_n ck_p ck_n edge q_p q_n io_p io_n pd ib vcc vdd vss` | the spare's latch: two clock pairs, `edge` high swaps which clock phase is transparent, with the same delay |
| `trim_dac` | `code0..code6 lev0..lev5 iref_in io_p io_n vdd vss` | signed 7-bit trim (−64..+63): a positive code raises the slicer's threshold (sinks at io_p); lev (unsigned, 6 bits) adds a positive threshold for the error slicers |
| `clk_buf` | `ck_p ck_n cka_p cka_n ckb_p ckb_n ib vcc vss` | input from the bench; two CML-L outputs |
| `cml_div2` | `ck_p ck_n q_p q_n qb_p qb_n ib vcc vss` | ÷2; q (master) and qb (slave) in quadrature, CML-L |
| `cml_demux12` | `d_p d_n ck_p ck_n a_p a_n b_p b_n ib vcc vss` | CML 1:2; both outputs change on the same clock edge |
| `cml2cmos` | `in_p in_n out vcc vdd vss` | CML-H to 1.2 V CMOS, up to 1.25 Gb/s |
| `cml2cmos_l` | `in_p in_n out vcc vdd vss` | the same for a CML-L input (one emitter follower fewer): the 1.25 GHz clock |
| `demux8` (SPICE) | `de_p de_n do_p do_n ck_p ck_n s0_p s0_n … s7_p s7_n ck1g25_p ck1g25_n ib0 … ib7 vcc vss` | two cml_div2, six cml_demux12; ck is clk_buf's ckb |
| `deser4` | `d ck ckl q0 q1 q2 q3 vdd vss` | CMOS 1:4 of static flip-flops (every node driven at DC): shift on the falling edge of ck, output register on the rising edge of ckl; q0 the oldest bit |
| `wordclk` | `ck ckl ck312 vdd vss` | ÷4 Johnson counter of static flip-flops (no reset, no unused state): ckl for every deser4, and the 312.5 MHz word clock |
| `bias` (SPICE of leaf cells) | `iref ib0 … ibN vtt vcc vdd vss` | 100 uA into each output pin; vtt from vcc |

## Bit order at the word
Stream i (i = 0..7) carries bit 8m + i; deser4 i gives q0..q3 = bits 8m + i for four
successive m. So d[8k + i] = deser4 i's q_k, and d[0] is the earliest bit of the word; the
divider's start-up state moves the word boundary only (a lag), never the order.

## Differences from the starting block list
- `dfe_sum` takes two tail currents per tap (`it1p it1n`, `it2p it2n`) and `tap_dac` is
  instanced once per summer per tap (four in all): a signed weight steers the magnitude current
  to the normal or the crossed tap pair, so the summer's common mode moves with |code|, which is
  what the replica must follow.
- The spare's clock-edge selection is inside its latch (`cml_latch_sel`), so the spare samples
  with the delay of a regular slicer.
- `cml_latch` has a `pd` pin for the low-power mode, `lat_in` takes a second input `b` (the spare
  chooses summer e or o) and needs vdd for its switch drivers.
- `deser4` takes a shared load clock `ckl` from one `wordclk`, so the eight streams can never
  start in different word phases. Both are transistor-level xschem cells of static flip-flops
  (a transmission gate and a weak feedback inverter a latch, so that every deserialiser node has a DC solution;
  the first cut's TSPC flip-flops had none, docs/notes/lane-operating-point.md):
  built of the kit's standard cells the deserialiser put about 2,600 PSP transistors into the
  lane's transient, which made the lane bench several times slower
  (docs/notes/deser4-lean-ckl-chain-late.md and lane-simulation-cost.md).
- The second demultiplexer level has four cml_demux12 (two a half), not two.
- Open: the error slicers' `lev` threshold comes from current sunk at the latch output and is
  linear only to about code 24 (90 mV) at tt; its range and the place of the level are to be
  settled with the error slicers' use (SS-LMS).
- vtt is 0.8 vcc from a 1.6 kohm (Thevenin) divider in bias_core: the CTLE needs vtt within
  vcc − 0.4 to vcc − 0.6 V with its base current (up to 24 uA at the slow corner).

## Open points seen in the block benches (schematic)
- lat_in's hv PMOS switches add 21 to 27 ps inside the 100 ps DFE loop (their R_on is 600 to
  1000 ohm); an lv PMOS driven from a gate rail near vcc − 1.2 V would be several times faster.
- cml_demux12 and cml_div2 HBTs dip to 0.31 to 0.37 V of Vce while switching at the slow
  corner, below the 0.4 V where the model card's fitted range starts; their Vce at tt and at
  fast has not been measured in this tree (the demultiplexer carries the lane's bits at every
  corner all the same).
- At the fast corner only, cml_div2 (1.02 mA against 1.0) and cml_demux12 (0.83 mA against
  0.8) are a few percent over their budgets.
- bias_core's mirror gates take hundreds of ns to charge from zero (docs/notes/bias-power-up-slow.md).
- The whole lane has no DC operating point in ngspice at any corner; the lane bench starts it
  from partitions solved with self-heating off (docs/notes/lane-partitioned-start.md). The lane
  runs at every corner on the typical corner's codes and clock phase.

## The logic and the model
- `crestrx_ctrl` (rtl/, SystemVerilog, one module a file): the 2:1 retime, the sequencer with
  its time-outs and failure codes, the monitor check, SS-LMS, the trim searches, the spare's
  rotation, PRBS7/PRBS31, registers and the low-power mode, every line into the lane from a
  flip-flop;
  docs/logic.md has the register map and the sequence. Its bench closes every loop around the
  model's plant (model/plant.py).
- The model (model/, numpy and scipy): docs/model.md. Its block benches (model/blocks.py) run
  on this tree's cells; its bench (`model`) and the lane bench, which runs the same pipeline
  first and then the lane on its codes, are in CI's signoff run (signoff/crestrx.toml).
- mon x5 and cm_replica x2 are in the lane on transistors. Each monitor takes its position's
  decision on the edges on which demux8 takes the bit of one stream, so an even monitor carries
  bit 30 and an odd one bit 31 of the same word of d at every corner (MON_BIT_E, MON_BIT_O,
  MON_LAG = 0 in the logic and the model; docs/calibration.md, The monitors).
