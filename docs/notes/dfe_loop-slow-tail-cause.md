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
