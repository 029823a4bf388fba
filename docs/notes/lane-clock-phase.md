# Bit errors with a wide-open eye: the samplers' clock was early

What failed: a 200-bit lane run at the typical corner (schematic, signoff sim, CRESTRX_LANE_BITS
=200) gave 9 errors in 128 compared bits, scattered over the streams of both halves, although
the summer eyes were 245 mV / 0.93 UI (even) and 215 mV / 0.83 UI (odd).

Cause: the bench clock's delay (34 ps) came from the pulse estimate (docs/codes.md), but the
eyes' centres lay 34 ps (even) and 35 ps (odd) after the clock edge at the samplers, so the
latches decided within a few ps of the eye's early edge.

Fix: the typical corner's clock delay is 68 ps. There is no CDR yet: the bench sets the phase
per corner, and the slow and fast corners are not tuned yet.
