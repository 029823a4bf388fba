# rx_pad: no wire estimate for the metal to its nine ESD cells

What failed: rx_pad carried an estimated wire load on its core side only (Cw1, 10 fF), none
for the metal that joins the bond pad to its nine ESD diode cells (four diodevdd_2kv, five
diodevss_2kv). The project's rule is an estimated `Cw` for every net that leaves a cell; a
review estimated about 50 fF a side, and with 55 fF added by hand the input return loss fell
from 12.09 to 10.79 dB at the slow corner (schematic, frontend_rl.sp).

Cause: the pad cell was sized for its bond pad and ESD junctions only; the ESD strap, wide for
the ESD current, was not counted.

Fix: Cw2 = 50 fF on the pad node, with its length estimate in the cell's comment: a 10 um wide
Metal3 strap of about 250 um along the two rows of diode cells and to the pad edge, from the
kit's Magic extraction rules for metal3 to substrate (12.0 aF/um2, 31.4 aF/um of edge), 46 fF,
plus the via stacks. Result, `signoff sim signoff/crestrx.toml input --corner C` (frontend_rl.sp,
schematic, with the resized ctle of the same day): return loss 11.97 dB tt, 11.04 dB slow,
12.62 dB fast (limit 10 dB); one rx_pad seen at its pad 304 / 315 / 296 fF at 1 GHz.
