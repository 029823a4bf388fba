# dfe_loop: what carries the slow corner's tail (tap1_loop 85.3 ps, limit 80 ps)

**What failed.** tap1_loop 85.3 ps at slow on c63699c's cells (docs/notes/dfe_loop-slow-over-limit.md).

**Cause (found with waveforms of the candidate nodes, scratch held decks of the sign-off run,
2026-12-19, schematic; docs/attempts/tap1_loop-1.md has the table).** Two parts, both on summer e:
1. The latches' neutralising dummies. QN1/QN2 (npn13G2 Nx=2, B = E = input, C = output of the same
   sign) against the input pair's own Cbc (Nx=1, to the opposite output) leave the Cbc of one
   Nx=1 device from each input to the output of its own sign. D_e turns transparent at D_o's
   decision and its output goes from the held 243 mV to the tracked -45 mV through the window;
   that swing comes back in phase onto its input behind lat_in1 (E_e and the spare the same):
   vde overshoots to 53.6 mV against 44.4 held. Nx=1 dummies: 72.5 ps (attempt 1).
2. tap_dac's output capacitance on the tap pair's common emitter. it1p rises about 95 mV while
   tap_sel e's output completes its swing (slow: D_o's regeneration sets that edge), and its
   capacitance is recharged through the pair's on device: the summer's output itself
   overshoots (54 against 47 mV). Halved output cascodes: 57.4 ps tt (sign-off run), 71.6 ps slow
   (scratch) (attempt 3).
Not the cause: lat_in1's gate rail vg (0.2 mV at most; XCG holds it), the trim steering pairs
(common mode on e1/e2/et), tap_sel's own settling (within 1 % by 60 ps).

**Fix.** Open. Nx=1 dummies break latch_hyst (4.4 mV tt, 6.4 mV slow; 2.2 mV at slow with Nx=1
in the first latches only, attempt 2): the Nx=2 over-neutralisation is what holds the latch's
hysteresis under 1 mV. The halved tap_dac cascodes leave the bench's start without an operating
point at slow (half o's partition, gain pass). Both need the owner of the latch and of the
bench's start; see docs/attempts/tap1_loop-1.md .. -3.md.

**Update (2026-12-20, the merged cells).** `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C
--out build/signoff/dfe_C` (23:25 - 23:57 UTC, schematic) on the merged cells (trim_dac's signed
7-bit trim, tap_sel's cascoded tails, lat_in1 / lat_in's cal-gate drive with RSC removed and sc set
by the start's nodeset, the error slicers' dummy L2): tap1_loop_ps 71.0 / 87.9 / 55.3 at tt / slow /
fast (rise 71.0 / 87.9 / 55.2, fall 70.7 / 86.5 / 55.3), against 70.5 / 87.0 / 55.7 on the cells
before the merge: +0.5 / +0.9 / -0.4 ps, and slow is still over the 80 ps. Step 84.3 / 88.6 /
82.0 mV, do_input 21.5 / 21.7 / 21.3 mV, vce_t1a_min 0.696 / 0.643 / 0.710 V, sum_cm_v -0.127 /
-0.132 / -0.123 V. The start: half o's second-pass partition failed its first attempt at tt
(Sparse, 0.12 V; KLU converged) and its first two at slow (Sparse 0.10 V converged), 211 / 209 s;
every other partition, and all of fast, converged at the first attempt; the start was not changed.
The slow run's waveforms (its loop.txt, read from each falling clock crossing t0 by a scratch
script; not a bench): D_o's output vqdo crosses half its swing 26.8 - 30.5 ps after t0 (about 28 ps
on c63699c's cells, docs/notes/dfe_loop-slow-over-limit.md), so the trim DAC's wider switches on
the latch output did not visibly move D_o's edge; vde peaks at 52.0 - 54.0 mV 51 - 59 ps after t0
against 47.1 - 47.5 mV held (53 against 47 before) and the summer's output vse at 53.1 - 54.5 mV
against 46.6 - 47.1: the same two parts as above carry the tail. tap_sel e's output vt1, with the
cascoded tails, comes within 1 % of its 556 mV swing of its value at t0 + 100 ps 74 - 76 ps after
t0 (88 - 89 ps before a clock stop), but that last 1 % reaches the tap pair's bases at a 278 mV
differential drive, which keeps the pair fully switched. Which of the merged cells carries the
+0.9 ps was not separated: that takes one slow run a cell put back (about 24 CPU minutes each),
not made. Fix: still open, as above.
