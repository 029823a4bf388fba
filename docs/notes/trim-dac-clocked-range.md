# trim_dac: the trim range did not cover a clocked slicer's offset

**What failed.** In the clocked offset bench (benches/offset/offset.py; a clean-clone `.ci/run` of
commit d6961ca, 2026-12-20, schematic), typical corner at 0 °C, mismatch sample 3: E_e's search
ended at the rail, code +31, with 9.94 mV left (row offset_trimmed: at most 6 mV); its clocked
offset, extrapolated to code 0 with its measured trim step, was 21.5 mV. D_e and S of the same
sample trimmed to 2.5 and 3.3 mV.

**Cause.** The trim DAC was sized in track mode: one unit (5.88 uA) a code, about 0.9 mV at tt
(trim_lsb, latch held transparent), ±29 mV over ±32 codes. With the clock running, a code moves
the decision threshold by only 0.4 to 0.6 mV (the offset bench's trim_lsb_mv, six runs of
2026-12-20): the trim current enters the tracking pair's emitters only while the latch tracks
(cml_latch's steering pairs Q9..Q12), and the decision is taken as tracking stops. The clocked
range was about ±15 mV, less than the clocked offsets that the kit's mismatch gives (12 to 21 mV
extrapolated in these runs).

**Fix.** Two units a trim code (cells/trim_dac.sch: MS0..MS4 m = 2 .. 32, MSX m = 2; the
switches of bits 3 and 4 widened to 4 and 6 um for their current); the level path is unchanged
(5 units a lev code). Track mode (`tools/rundeck.sh benches/blocks/trim_lsb.sp C`, 2026-12-20):
trim_lsb_mv 1.77 at tt, 1.71 at fast (0.9 before). Clocked, the offset bench
(`signoff sim signoff/crestrx.toml offset --corner tt --samples 3 -j 3 --at temp=0`, and
`--corner slow --samples 3 -j 3`, whose runs at 0 °C are these, 2026-12-20, schematic):
trim_lsb_mv 0.97 to 1.15 mV; residual_mv 1.47 / 2.11 / 3.21 mV at tt 0 °C samples 1 to 3
(sample 3: 9.94 mV before) and 2.26 / 2.01 / 3.16 mV at slow 0 °C; no search at a rail;
untrimmed 8.0 to 22.5 mV (extrapolated).
