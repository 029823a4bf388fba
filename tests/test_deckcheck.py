"""Tests of tools/deckcheck.py (a deck's subcircuits resolve) on tiny decks with known answers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import deckcheck as dc  # noqa: E402

CELLS = """* two cells, one with a nested helper
.SUBCKT Amp in_p in_n
* a comment inside the continued line
+ out vcc vss params: gain=2
xh in_p out vss helper
.subckt helper a b c
r1 a b 1k
r2 b c 1k
.ends helper
.ends amp
.subckt leaf a b w=1u
r1 a b 1k
.ends
"""


def _deck(tmp_path, body, cells=CELLS):
    (tmp_path / "cells.sp").write_text(cells)
    return "tiny deck\n.include cells.sp\n" + body + "\n.end\n"


def test_a_good_deck_passes(tmp_path):
    body = ("XA1 ip in\n+ o vcc 0 AMP gain = {1 + 1}\n"
            "* a comment between\n"
            "xl1 o 0 leaf w=2u\n"
            ".control\nx_not_an_instance a b nosuch\n.endc")
    # xa1, xl1 and xa1's xh (nested helper): three instance lines
    assert dc.check_deck(_deck(tmp_path, body), base=tmp_path) == 3


@pytest.mark.parametrize("line, words", [
    ("xbad o 0 nosuch", ["xbad", "nosuch", "not defined"]),
    ("xfew ip in o vcc amp", ["xfew", "4 nodes", "declares 5"]),
    ("xmany ip in o vcc 0 0 amp", ["xmany", "6 nodes", "declares 5"]),
    ("xlf o leaf", ["xlf", "1 nodes", "declares 2"]),
])
def test_a_missing_subckt_or_a_wrong_node_count_fails_naming_the_instance(tmp_path, line, words):
    with pytest.raises(dc.DeckError) as e:
        dc.check_deck(_deck(tmp_path, "xok o 0 leaf\n" + line), base=tmp_path)
    for w in words:
        assert w in str(e.value)
    assert "xok" not in str(e.value)


def test_a_wrong_node_count_inside_a_cell_names_its_path(tmp_path):
    cells = CELLS.replace("xh in_p out vss helper", "xh in_p out helper")
    with pytest.raises(dc.DeckError, match=r"instance xa1\.xh .*in subckt amp.*2 nodes.*declares 3"):
        dc.check_deck(_deck(tmp_path, "xa1 a b c vcc 0 amp", cells), base=tmp_path)


def test_an_unreadable_include_fails_naming_it_and_the_instance(tmp_path):
    text = "tiny deck\n.include nowhere/cells.sp\nxa1 a b c vcc 0 amp\n.end\n"
    with pytest.raises(dc.DeckError) as e:
        dc.check_deck(text, base=tmp_path)
    assert "nowhere/cells.sp" in str(e.value) and "cannot be read" in str(e.value)
    assert "instance xa1" in str(e.value)


def test_a_nested_subckt_is_not_seen_outside_its_parent(tmp_path):
    with pytest.raises(dc.DeckError, match="instance xh2 .*helper is not defined"):
        dc.check_deck(_deck(tmp_path, "xh2 a b c helper"), base=tmp_path)


def test_a_model_is_no_subcircuit(tmp_path):
    with pytest.raises(dc.DeckError, match="xq1 .*npnx is a model, not a subcircuit"):
        dc.check_deck(_deck(tmp_path, ".model npnx npn\nxq1 c b e npnx"), base=tmp_path)


def test_a_definition_no_instance_reaches_is_not_judged(tmp_path):
    cells = CELLS + ".subckt unused a\nxz a nosuch\n.ends\n"
    assert dc.check_deck(_deck(tmp_path, "xl1 a b leaf", cells), base=tmp_path) == 1


def test_two_definitions_with_different_node_counts_fail(tmp_path):
    cells = CELLS + ".subckt leaf a b c\n.ends\n"
    with pytest.raises(dc.DeckError, match="xl1 .*leaf is defined with 2 nodes .* and 3 nodes"):
        dc.check_deck(_deck(tmp_path, "xl1 a b leaf", cells), base=tmp_path)


def test_a_file_included_twice_is_one_definition(tmp_path):
    text = _deck(tmp_path, ".include cells.sp\nxl1 a b leaf")
    assert dc.check_deck(text, base=tmp_path) == 1


def test_lib_reads_its_section_only(tmp_path):
    (tmp_path / "corner.lib").write_text(
        ".lib typ\n.subckt dev a b\n.ends\n.endl typ\n.lib slow\n.subckt devs a b c\n.ends\n.endl slow\n")
    text = f"t\n.lib {tmp_path / 'corner.lib'} typ\nx1 a b dev\nx2 a b c devs\n.end\n"
    with pytest.raises(dc.DeckError) as e:
        dc.check_deck(text, base=tmp_path)
    assert "instance x2" in str(e.value) and "instance x1" not in str(e.value)


def test_root_and_lines_after_end(tmp_path):
    root = tmp_path / "proj"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "c.sp").write_text(CELLS)
    text = "t\n.include $ROOT/spice/c.sp\nxl a b leaf\n.end\nxgone a nosuch\n"
    assert dc.check_deck(text, root=root) == 1


@pytest.mark.parametrize("text", ["", "   \n", "only a title\n.end\n"])
def test_an_empty_deck_fails(text):
    with pytest.raises(dc.DeckError):
        dc.check_deck(text)


def test_an_unreadable_deck_file_fails(tmp_path):
    with pytest.raises(dc.DeckError, match="cannot be read"):
        dc.check_file(tmp_path / "none.sp")


def test_no_ends_fails(tmp_path):
    with pytest.raises(dc.DeckError, match="has no .ends"):
        dc.check_deck("t\n.subckt open a\nxl a leaf\n", base=tmp_path)


def test_the_kit_devices_resolve_with_their_node_counts():
    lines = dc.kit_lib_lines()
    good = "t\nxq1 c b e 0 npn13G2 Nx=1\nxm1 d g s 0 sg13_lv_nmos w=1u l=0.13u\nxr a b 0 rppd w=1u l=2u\n" \
           "xc a b cap_cmim w=5u l=5u\n.end\n"
    assert dc.check_deck(good, prelude=lines) == 4
    with pytest.raises(dc.DeckError, match="xq1 .*3 nodes.*npn13g2.*declares 4"):
        dc.check_deck("t\nxq1 c b e npn13G2 Nx=1\n.end\n", prelude=lines)


def _project(tmp_path, bench_cells):
    root = tmp_path / "proj"
    (root / "build" / "cells").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "build" / "cells" / "leaf.spice").write_text(".subckt leaf a b\n.ends\n")
    (root / "build" / "cells" / "amp.spice").write_text(CELLS.replace(".subckt leaf a b w=1u", ".subckt leaf2 a b"))
    (root / "signoff" / "x.toml").write_text(
        '[library]\ncells = ["leaf", "amp"]\n'
        '[[cell]]\nname = "leaf"\nschematic = "build/cells/leaf.spice"\n'
        '[[cell]]\nname = "amp"\nschematic = "build/cells/amp.spice"\n'
        f'[[bench]]\nname = "b"\ncell = {bench_cells!r}\ncommand = "true"\n'.replace("'", '"'))
    return root


def test_signoff_supplies_the_benchs_cells_and_drops_the_decks_own(tmp_path):
    root = _project(tmp_path, ["leaf", "amp"])
    deck = "t\n.include $ROOT/build/cells/nothere.spice\nxl a b leaf\nxa a b c d e amp\n.end\n"
    kw = dc.signoff_deck(deck, tmp_path, "signoff/x.toml", "b", root=root)
    assert dc.check_deck(deck, root=root, **kw) == 3
    # without the dropping the unreadable leaf-cell include fails
    with pytest.raises(dc.DeckError, match="nothere.spice"):
        dc.check_deck(deck, root=root, prelude=kw["prelude"])


def test_a_cell_missing_from_the_benchs_list_fails(tmp_path):
    root = _project(tmp_path, ["leaf"])
    hdr, net = dc.signoff_files(tmp_path, "signoff/x.toml", "b", root=root)
    with pytest.raises(dc.DeckError, match="instance xa .*amp is not defined"):
        dc.check_deck("t\nxl a b leaf\nxa a b c d e amp\n.end\n", root=root,
                      prelude=[f".include {hdr}", f".include {net}"])


def test_an_unknown_bench_or_cell_fails(tmp_path):
    root = _project(tmp_path, ["leaf", "nonesuch"])
    with pytest.raises(dc.DeckError, match="no bench"):
        dc.signoff_cells("signoff/x.toml", "other", root=root)
    with pytest.raises(dc.DeckError, match="nonesuch"):
        dc.signoff_cells("signoff/x.toml", "b", root=root)


def test_rundeck_header_needs_the_cells(tmp_path):
    with pytest.raises(dc.DeckError, match="make cells"):
        dc.rundeck_header(tmp_path, root=tmp_path)


def test_an_include_of_itself_fails(tmp_path):
    (tmp_path / "loop.sp").write_text(".include loop.sp\n.subckt leaf a b\n.ends\n")
    with pytest.raises(dc.DeckError, match="includes itself"):
        dc.check_deck("t\n.include loop.sp\nxl a b leaf\n.end\n", base=tmp_path)
