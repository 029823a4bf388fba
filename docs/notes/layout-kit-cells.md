# The drawn dfe_half's devices: what the kit's generators drew that failed, and the fix

Found while drawing dfe_half (layout/dfe_half.tcl), in scratch runs of 2026-12-21 with
`signoff run CONFIG --only drc,lvs` on a test cell (the kit's KLayout deck, and Magic + netgen).

1. **Magic's own npn13G2 generator** (`magic::gencell sg13g2::npn13g2`, Nx = 1, 2, 3): its GDS
   failed the kit's deck on 8 rules (NBL.a, NBL.b, NBL.e, NBL.f, nSDB.c, nSDB.e, CntB.g, CntB.h1).
   Cause: the generator's buried layer and nSD:block are not the kit's. Fix: every HBT is the
   kit's KLayout PCell (layout/kit_cells.py, run by KLayout in batch), read into Magic after
   `gds readonly true`, which keeps its layers; Magic extracts it as an npn13G2 and LVS matches
   (a test cell of one Nx = 3 HBT and one rppd passed LVS).
2. **Magic's rppd and rhigh** are written without the EXTBlock layer (111/0), so the GDS holds
   no resistor device (signoff help drawn, traps). Fix: the kit's KLayout PCells, as for the HBTs.
3. **A bent rhigh with its segment off the 5 nm grid**: the schematic's straight 80, 72, 53 and
   94 um rhigh (cml_latch RG and RB, tap_sel RG1 and RG2) became once-bent resistors (b = 1) of
   the segment length that keeps the kit model's leff; at 39.661 / 35.661 / 26.161 / 46.661 um the
   PCell's far edge lay off the grid and the deck flagged 5 *_Offgrid rules in tap_sel. Fix: the
   segments rounded to 39.66 / 35.66 / 26.16 / 46.66 um (2 nm shorter, leff 4 nm shorter of 53 to
   94 um), in the schematics too (cells/cml_latch.sch, cells/tap_sel.sch).
4. **Magic's MOS generator takes w per finger**, not as the total: a device of w = 10u, ng = 2 is
   `w 5 nf 2`. LVS compares totals after merging parallel devices, so a wrong reading shows as a
   size mismatch, never silently.
5. **cap_cmim lies between Metal5 and TopMetal1**: tap_sel's CG and lat_in1's three caps put
   Metal4 via pads, Metal5 and TopMetal1 inside their cells. The block's own wires (Metal4
   columns, Metal5 tracks) therefore stay out of the cells' area but for the columns at the pins,
   which are on the cells' edges.

Found while writing the script itself (2026-12-21):

6. **Placement words**: a first `mos` word (gencell, then reading the instance's cell) left the
   new device selected, so that the next device landed inside the previous one, and `kit`'s 90
   and 270 turned the other way from Magic's `getcell` (clockwise), so that `kpin` gave a rotated
   cell's terminals mirrored. Seen by the leaf drawings' own LVS and checks. Fix: `mos` and its
   `gpin` are gone (each leaf places its MOS with the generator's own procedures); `kit` takes
   ORIENT counterclockwise, as its terminal transform does, and turns it into getcell's.
7. **Two nets' Metal4 columns on one x**: cml_latch's vcc pin (on its rail) lies under its vdd
   pin, which no device of the latch uses; the block's first build stopped on its own check that
   no two columns of different nets meet. Fix: the unused vdd pin is left unjoined.
8. **findlabel in the block**: with dfe_half loaded, `load LEAF; findlabel PORT` answered with
   the leaf's whole bounding box, and every port seemed to be in one place (the build stopped on
   the column check). Fix: every leaf's port labels are read in the leaf itself before the block
   is loaded.
