# The lane powered up with starved tail currents

What failed: the first lane run that powered up from zero (`uic`) showed the summer outputs
within 40 mV of vcc, a clock of 37 mV at the samplers and no word clock: the whole vcc
current was 4 to 9 mA instead of about 45 mA, and falling.

Cause: bias_core's two PMOS gate nets, vbp and vbpc, each carry 49 cascoded mirror PMOS gates
(40 um x 0.5 um, about 8 pF a net with the wire). The vbpc branch is 25 uA and the vbp branch
100 uA, so charging them from zero takes hundreds of ns: a bias block alone, powered up with
`uic`, still sat at vbp 0.81 V and vbpc 1.07 V after 20 ns, against 0.663 V and 0.296 V at its
operating point (typical corner). On silicon this is a power-up delay of about a microsecond,
well inside the training time; in a 50 ns bench it starves every block.

Fix: the lane bench does not power up from zero: it starts from an operating point
(docs/notes/lane-operating-point.md), where the bias block sits at its DC solution. Setting
vbp and vbpc by `.ic` under `uic` did not help: by 0.1 ns vbpc was back above 1.1 V and its
25 uA branch then moved it only 0.1 V in 20 ns, so these nets behave as if they carried several
hundred pF in the kit's PSP models, which is not yet understood. Open: the bias block's start-up
time on silicon, and a start-up branch that charges vbpc faster.
