# logic: SS-LMS never counted as settled, and dlev pinned at its rail

**What failed.** The first training on the model's plant (provisional parameter set, CTLE 8)
timed out in the LMS phase at 52.9 us: tap 1 and tap 2 had reached their expected codes
(23 and -2) within 6 us, and dlev had run to 63.

**Cause.** Two things. (1) Each code stepped when its vote sum reached ±32 and had to reverse
4 times: near the optimum the votes are a random walk, which takes about 32² votes (some
3 us) to reach ±32, so 4 reversals of each of three codes took longer than the time-out.
(2) The level DAC is linear to code 24 only (24 × 4.4 mV = 106 mV), below the bit's level at
the latch input (about 123 mV), so dlev rose to 63 and never reversed.

**Fix.** Steps at ±16 votes and 3 reversals (`K_TAP`, `LMS_REV`); a code at its rail with 3
steps in a row asking beyond it counts as settled ("pinned", readable in STATUS[14:12]).
The training then ended in 8 to 24 us on the provisional set.

**Then, at the model's pick.** With the plant sampling at the instant model.pda.pick chose
(CTLE 0), SS-LMS timed out again: tap 1 stopped at 23 after 3.3 us and never stepped again,
so it never reversed. With dlev pinned (threshold 106 mV below the bit's 123 mV) the error
sign was 1 for almost every sample, so tap 1's votes were just b(k-1), which balance over the
PRBS: the vote sum never reached ±16. A code whose votes cancel has settled as far as the
error slicer can tell. **Fix:** a code that has not stepped for 1024 word cycles
(`LMS_QUIET`) counts as settled; the training there now ends in 13.7 us with the taps the
peak-distortion analysis asks for. The level DAC's short range is an open point for the error
slicers' design: with it the error slicer carries little information once the taps are near.
