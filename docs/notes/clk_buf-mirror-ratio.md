# clk_buf: current mirror ratio 20 % high with short, wide NMOS units

What failed: the first clk_buf used lv NMOS mirror units of w = 4 um, l = 0.5 um (diode 2 units
at 100 uA). At tt the tail read 1.94 mA instead of 1.6 mA and each follower 1.54 mA instead of
1.3 mA: 8.0 mA from vcc (budget 8 mA) and 675 mVppd instead of about 510 mVppd
(benches/blocks/clk_buf_drive.sp, operating point of the same cell).

Cause: the units ran near weak inversion (Vgs 0.47 V, Vov about 0.1 V), where drain-induced
barrier lowering moves the current exponentially: the diode sits at Vds = 0.47 V, the tail at
1.14 V and the follower sinks at about 1.05 V. Going to w = 8 um, l = 1 um at the same W/L
changed almost nothing (1.91 mA): it is the low overdrive, not the length alone.

Fix: units of w = 2 um, l = 1 um (Vgs 0.64 V at tt, 0.72 V at slow, below the 0.75 V the bias
contract allows), tail 30 units and followers 24 units to absorb the remaining +7 %: tail
1.6 mA, followers 1.3 mA, 6.8 mA from vcc at tt. The same unit is used in cml_div2 and
cml_demux12 (there at 25 uA a unit, diode 4 units).
