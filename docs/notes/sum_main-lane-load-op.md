# sum_main with the lane's load: no operating point

**What failed.** A version of sum_main built on the dfe_loop circuit (two dfe_half, the error
slicers, the spare, data_sel, clk_buf; DC and AC only) was meant to give the summer's gain,
linearity and bandwidth at the data latch's input with the lane's load. Its operating point did
not converge at tt: dynamic gmin, true gmin and source stepping all failed, also with static
clocks that held every latch transparent, with tap 1 at +31 as in dfe_loop, and with 60 gmin and
source steps. dfe_loop's own operating point (the same circuit, its input sources behind plain
resistors) converges at tt, slow and fast.

**Cause.** Not found; probably the same as docs/notes/dfe_loop-op-new-latch-cells.md (the latch cells were being changed and netlisted while this bench was tried).

**What stands in.** sum_main is the earlier bench on the new cell: its loads are three latch input
pairs and 30 fF a side (a stand-in, lighter than the lane's), so its bandwidth (17.8 - 22.3 GHz at
the pins) is not the figure at the latch input. The figure that the loop depends on, the tap-1
settling at the data latch's input behind lat_in1, is measured with the lane's loads by dfe_loop.
Open: the lane-loaded AC figure at the latch input.
