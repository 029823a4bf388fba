# demux8 bench: error count of 55.4 from a correct tree (ngspice control-language trap)

What failed: the first run of benches/blocks/demux_tree.sp at tt printed tree_errors = 55.4, a
non-integer, although the 112 stream values it printed, decoded by hand, matched the PRBS7 with
no error at first bit 92.

Cause: in an ngspice .control block `>` and `<` are output/input redirection, not comparison:
`let bits[n] = x0 > 0` assigned x0 itself and wrote a file named `0`. Also `vector(N)` is
0, 1, ..., N-1, not zeros, and `e` is the constant 2.718.

Fix: comparisons written `gt` / `lt` in let, if and while; arrays made with `vector(N)*0`; the
error counter named `nerr`. The stream values are read from a linearized copy at the ck1g25
falling edges (one meas for the first edge, then the exact 800 ps period), so the deck prints no
per-sample lines.
