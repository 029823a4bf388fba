# deser4 lean: the shift register samples on the falling edge of ck, not the rising edge

What was first planned: a shift register on the rising edge of ck, with the eight streams changing 20-60 ps
after the rising edge of ck (the converters' delay after the CML streams change on the same 1.25 GHz edge).

Why not: sampling on the rising edge would leave 20 ps of hold (less the clock's own distribution and any
local buffer delay, which pushes the sampling instant past the data change), i.e. the flops would sample
on the data edge. The contract (docs/architecture.md, Clocking) says "the CMOS side samples them half a
1.25 GHz period away" from the edge on which the streams change.

What was done: deser4 inverts ck locally (one inverter, ckn) and clocks its four positive-edge TSPC shift
flops with ckn, so the stream is sampled on the falling edge of ck, about 400 ps after it changed and 400 ps
before it changes again. The planned relation between the two registers is kept: wordclk's ckl
changes on the RISING edge of ck, so the output register loads half a ck period away from the shift
register's update (figures in benches/blocks/deserlean_tb.sp: deser4_ckl_after_shift_clock_ps and
deser4_shift_clock_after_ckl_ps).

If the converters' data and clock delays change so that the streams change near the falling edge of ck,
swap the roles: drop deser4's ckn inverter (shift on ck rising) and clock wordclk from an inverted ck.

Later (2026-12-20): the half period was spent in wordclk's own delay and ckl rose 39 ps before the next shift update at slow; wordclk now counts on the falling edge of ck with a delay pair before its chain (docs/notes/wordclk-ckl-shift-race.md).
