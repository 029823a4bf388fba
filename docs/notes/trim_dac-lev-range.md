# trim_dac: dlev compressed (106 mV at slow) because the level was sunk at the latch output

What failed: benches/blocks/trim_lsb.sp on the first trim_dac + cml_latch: lev reached 167 mV at
tt and 106 mV at slow (compressed), and at fast code 63 sank more than the latch's 1 mA tail
could balance; linear (5 %) only to about code 24 (90 mV). The error slicers need the data
level, about 170 mV at the summer (up to about 200 mV with the gain plan).

Cause: a current I sunk at a latch output is balanced by the tracking pair's collector-current
difference, so the threshold is I x RE + 2 Vt atanh(I / I_tail): bounded by the 1 mA tail, bent
by the pair's own nonlinearity, and the held state's swing and the hold pair's Vce fall with I
(the hold pair's Vce would go under 0.4 V beyond about 0.4 mA).

Fix: the DAC's currents now enter the tracking pair's emitters, through clock-steered HBT pairs
inside the latch (Q9..Q12: into e2/e1 while tracking, from vcc through a diode while holding).
At the threshold both collector currents are equal, so the input-referred level is exactly
I x RE (RE 150 ohm), with no tail limit; the held levels do not see it. The io nodes now sit
at a clock level minus one Vbe, so the DAC is all lv (its hv cascodes went, and with them its
drain capacitance on the latch outputs). lev LSB 5 trim units (29.4 uA): code 63 about 280 mV.
Figures: trim_lsb at tt, slow, fast (docs/architecture.md, trim row).
