# dfe_loop bench: the coupling capacitors stored the clock source's initial level

**What failed.** The first dfe_loop run clocked its latches with half a swing: cka_p - cka_n went
from 0 to +0.3 V instead of +-0.25 V, and D_o's output swung +-0.13 V.

**Cause.** The bench clock is AC-coupled into clk_buf (100 nF, as in the lane). A PULSE source
starts at its first level (-0.25 V a side) at the operating point, so the capacitors charged to
it and the whole swing was shifted by that level for the rest of the run.

**Fix.** The clock sources are B-sources that sit at 0 V at the operating point and step to
their low level 60 ps before the first rising edge with the same 30 ps edge, then follow the
+-0.25 V square.
