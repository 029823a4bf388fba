# The kit's KLayout PCells that the drawn dfe_half (layout/dfe_half.tcl) places: its HBTs and its
# poly resistors. Magic's own npn13g2 generator draws GDS that the kit's KLayout deck refuses
# (NBL, nSD:block and ContBar rules: a scratch run of 2026-12-21), and Magic writes rppd and rhigh
# without their EXTBlock (111/0) layer, so that they are no devices; the kit's KLayout PCells pass
# and keep their layers when Magic reads them after `gds readonly true`.
#
# Run by KLayout in batch (make layout): klayout -b -zz -r layout/kit_cells.py -rd out=FILE.gds
# Writes one GDS with one cell per size below, named as the Tcl script names them, and beside it
# FILE.pins.tcl: each cell's terminals as Metal1 rectangles in um, from the cell's origin
# (KITPIN(cell,C), (cell,B), (cell,E) with one rectangle per emitter stripe on an npn13G2;
# (cell,R1) the lower (then left) and (cell,R2) the other terminal of a resistor; (cell,T) the
# Metal1 of a ptap1 or ntap1), and KITBOX(cell), its bounding box.
#
# Sizes: the schematics' (build/cells/*.spice of dfe_sum, tap_sel, cml_latch, lat_in1); a bent
# resistor (b > 0) has the segment length l that keeps the kit model's leff of the straight
# schematic value (models/resistors_mod.lib: leff = (b+1) l + (2 weff / 1.85 + 0.18 um) b), on the
# 5 nm grid (a segment off it put the bent cell's far edge off the grid: the deck's *_Offgrid).
import sys
import os

K = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(K, "python"))
sys.path.append(os.path.join(K, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

NPN = [1, 2, 3, 4]
# (kind, w um, l um of one segment, bends)
RES = [
    ("rppd", 2.0, 1.08, 0), ("rppd", 4.0, 1.85, 0), ("rppd", 4.0, 1.26, 0),
    ("rppd", 2.0, 1.92, 0), ("rppd", 2.0, 4.35, 0), ("rppd", 2.0, 1.65, 0),
    ("rppd", 2.0, 0.885, 0),
    ("rhigh", 0.5, 40.0, 0), ("rhigh", 0.5, 36.0, 0),
    ("rhigh", 1.0, 9.86, 0), ("rhigh", 1.0, 11.84, 0), ("rhigh", 1.0, 9.6, 0),
    # bent once: 80, 72, 53 and 94 um straight (the segment on the 5 nm grid: 2 nm shorter)
    ("rhigh", 0.5, 39.66, 1), ("rhigh", 0.5, 35.66, 1), ("rhigh", 0.5, 26.16, 1),
    ("rhigh", 0.5, 46.66, 1),
]


def um(v):
    return ("%.3f" % v).rstrip("0").rstrip(".").replace(".", "p")


def res_name(kind, w, l, b):
    return f"{kind}_w{um(w)}_l{um(l)}_b{b}"


TAPS = [("ptap1", 1.0, 1.0), ("ntap1", 1.0, 1.0)]


def rect(b, dbu):
    return "{%.3f %.3f %.3f %.3f}" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)


def main():
    out = getattr(sys.modules["__main__"], "out", None) or os.environ.get("OUT")
    if not out:
        raise SystemExit("kit_cells.py: give -rd out=FILE.gds")
    ly = pya.Layout()
    ly.dbu = 0.001
    text = ly.layer(8, 25)
    m1 = ly.layer(8, 0)
    made = []
    pins = {}
    for nx in NPN:
        pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        c = ly.create_cell(f"npn13G2_nx{nx}")
        c.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
        # the PCell's own TEXT layer (63/0) names C, B and E: copy them onto Metal1's text layer
        it = pc.begin_shapes_rec(ly.layer(63, 0))
        n_e = 0
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text.string in ("C", "B"):
                c.shapes(text).insert(pya.Text(s.text.string, s.text.trans))
                # the Metal1 bar under the label
                at = s.text.trans.disp
                ib = pc.begin_shapes_rec(ly.layer(8, 2))
                while not ib.at_end():
                    bb = ib.shape().bbox().transformed(ib.trans())
                    if bb.contains(at):
                        pins[(c.name, s.text.string)] = [bb]
                    ib.next()
            it.next()
        # one E label on each emitter's Metal1 stripe (the narrow pieces between the C and B bars)
        it = pc.begin_shapes_rec(m1)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            if b.width() < 1000 and b.height() > 1000:
                c.shapes(text).insert(pya.Text("E", pya.Trans(b.center().x, b.center().y)))
                pins.setdefault((c.name, "E"), []).append(b)
                n_e += 1
            it.next()
        if n_e != nx:
            raise SystemExit(f"kit_cells.py: npn13G2 Nx={nx}: found {n_e} emitter stripes")
        made.append(c.name)
    for kind, w, l, b in RES:
        pc = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": b})
        c = ly.create_cell(res_name(kind, w, l, b))
        c.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
        pins_ = []
        it = pc.begin_shapes_rec(ly.layer(8, 2))
        while not it.at_end():
            pins_.append(it.shape().bbox().transformed(it.trans()))
            it.next()
        if len(pins_) != 2:
            raise SystemExit(f"kit_cells.py: {c.name}: {len(pins_)} Metal1 pins, not 2")
        pins_.sort(key=lambda p: (p.center().y, p.center().x))
        for name, p in zip(("R1", "R2"), pins_):
            c.shapes(text).insert(pya.Text(name, pya.Trans(p.center().x, p.center().y)))
            pins[(c.name, name)] = [p]
        made.append(c.name)
    for kind, w, l in TAPS:
        pc = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
        c = ly.create_cell(f"{kind}_{um(w)}x{um(l)}")
        c.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
        it = pc.begin_shapes_rec(m1)
        while not it.at_end():
            pins.setdefault((c.name, "T"), []).append(it.shape().bbox().transformed(it.trans()))
            it.next()
        made.append(c.name)
    ly.write(out)
    with open(out + ".pins.tcl", "w") as f:
        f.write("# generated by layout/kit_cells.py (the kit's KLayout PCells): do not edit\n")
        for name in made:
            f.write(f"set ::KITBOX({name}) {rect(ly.cell(name).bbox(), ly.dbu)}\n")
        for (name, key), rs in sorted(pins.items()):
            f.write(f"set ::KITPIN({name},{key}) {{{' '.join(rect(r, ly.dbu) for r in rs)}}}\n")
    print("kit_cells.py: wrote", out, ":", " ".join(made))


main()
