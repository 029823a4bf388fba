"""Every bench's deck builds and its subcircuits resolve (tools/deckcheck.py), without ngspice.

Covered: every plain deck under benches/ (tools/rundeck.sh's header: the kit's corner libraries,
every netlist of build/cells, the kit's standard cells; a deck bench of signoff/crestrx.toml also
as signoff runs it: its own .lib lines and leaf-cell includes dropped, the configuration's cells
supplied), a file under benches/ that another deck includes (a fragment) through the decks that
include it; and the decks that the Python benches write: the lane (its run, its start's check
and op decks, its preop deck and each partition of its start), the offset bench and
benches/offset/az_sweep.py (the run, the cal-short deck, each partition of the start),
benches/dfe/dfe_loop.py (the run and each partition), model/blocks.py's block decks (the model
bench's), benches/lane/pulse_codes.py, benches/blocks/handover.py and channel/pulse.py's two. A command bench of signoff
gets the cells of its `cell` list (signoff/*.toml). Needs build/cells (`make cells`).

The start decks' partitions keep a subset of their deck's instances; model/blocks.py's start
partitions are not built here (Runner.start_lines writes each one only after the one before it
has been solved), its full decks are.
"""
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for sub in ("tools", "benches/lane", "benches/offset", "benches/dfe", "benches/blocks"):
    sys.path.insert(0, str(ROOT / sub))
sys.path.insert(0, str(ROOT))
import deckcheck as dc  # noqa: E402

CONFIGS = ("signoff/crestrx.toml", "signoff/crestrx_dfe.toml")


def _rel(p):
    return str(Path(p).relative_to(ROOT))


def _signoff_deck_benches():
    """{deck path: (configuration, bench)} of every deck bench of signoff's configurations."""
    out = {}
    for conf in CONFIGS:
        for b in tomllib.loads((ROOT / conf).read_text()).get("bench", []):
            if "deck" in b:
                out[(ROOT / b["deck"]).resolve()] = (conf, b["name"])
    return out


def _includes_of(path):
    return {Path(m.replace("$ROOT", str(ROOT))).resolve() for m in re.findall(
        r"^\.include\s+(\S+)", path.read_text(encoding="latin-1"), re.M | re.I)}


ALL_SP = sorted(p.resolve() for p in (ROOT / "benches").rglob("*.sp"))
FRAGMENTS = {p for d in ALL_SP for p in _includes_of(d) if p in ALL_SP}
PLAIN = [p for p in ALL_SP if p not in FRAGMENTS]
SIGNOFF_DECKS = _signoff_deck_benches()


@pytest.fixture(scope="module")
def rundeck_header(tmp_path_factory):
    return dc.rundeck_header(tmp_path_factory.mktemp("rundeck"))


def _check(text, name, **kw):
    n = dc.check_deck(text, name=name, **kw)
    assert n > 0
    return n


# ---------------------------------------------------------------- plain decks
def test_the_plain_decks_are_found():
    assert len(PLAIN) >= 30 and (ROOT / "benches/blocks/frontend_rl.sp").resolve() in PLAIN
    assert SIGNOFF_DECKS, "signoff's configurations name no deck bench"
    assert all(p in ALL_SP for p in SIGNOFF_DECKS)


@pytest.mark.parametrize("deck", PLAIN, ids=_rel)
def test_plain_deck_resolves_under_rundeck(deck, rundeck_header):
    dc.check_file(deck, prelude=[f".include {rundeck_header}"], name=_rel(deck))


@pytest.mark.parametrize("deck", sorted(SIGNOFF_DECKS), ids=_rel)
def test_signoff_deck_resolves_with_its_benchs_cells(deck, tmp_path):
    conf, bench = SIGNOFF_DECKS[deck]
    dc.check_file(deck, name=f"{_rel(deck)} ({conf} bench {bench})",
                  **dc.signoff_deck(deck.read_text(), tmp_path, conf, bench))


def test_every_fragment_is_included_by_a_plain_deck():
    for f in FRAGMENTS:
        assert any(f in _includes_of(d) for d in PLAIN), f"{_rel(f)} is included by no plain deck"


# ---------------------------------------------------------------- the starts' partitions
def _partstart_decks(run, plan, header, netlist):
    """Each partition deck of benches/offset/partstart.py's start of plan (no ngspice): its
    deck as partstart.solve_start writes it, the driven inputs at a value of 0 V."""
    import partstart
    import start as lane_start
    noheat = lane_start.no_selfheat_header(header, run)
    part = partstart.flat_part(plan.lines, plan.flatten, plan.texts)
    plan_parts = partstart.partition_plan(part, plan.parts, plan.guess, plan.probes)
    assert plan_parts
    for name, mine, inputs in plan_parts:
        body = partstart.partition_lines(part, set(mine), {n: 0.0 for n in inputs}, plan.probes)
        deck = Path(run) / f"start_{name}.sp"
        partstart.start_deck(deck, plan.head(plan.title, noheat, netlist), body, [],
                             Path(run) / f"start_{name}.raw")
        yield name, deck.read_text()


# ---------------------------------------------------------------- the lane
def test_lane_decks(tmp_path):
    import lane
    import start
    hdr, net = dc.signoff_files(tmp_path, CONFIGS[0], "lane")
    h = lane.hand_codes("tt")
    for analysis, name in (("tran", "lane.sp"), ("start", "lane_start.sp")):
        lane.write_deck(tmp_path, str(hdr), str(net), "tt", h["codes"], h["ck_delay_s"], analysis)
        _check((tmp_path / name).read_text(), f"lane {analysis}")
    # the start's partitions, from the run's deck (lane.start_hold's steps)
    pre = lane.preop_deck(tmp_path, (tmp_path / "lane.sp").read_text())
    _check(pre, "lane preop")
    noheat = start.no_selfheat_header(str(hdr), tmp_path)
    lane_text = lane.LANE_SP.read_text()
    lane_inc = re.search(r"^\.include\s+(\S*lane_preop\.sp)\s*$", pre, re.M)
    assert lane_inc
    for name, prefixes, _ in start.PARTITIONS:
        deck = start.partition_deck(tmp_path, name, pre, lane_text, str(hdr), noheat, lane_inc,
                                    prefixes, {}, [])
        _check(deck, f"lane start partition {name}")


def test_lane_op_check_decks(tmp_path, rundeck_header):
    """make lane-op's decks (lane.op_check): tools/rundeck.sh's header, no netlist."""
    import lane
    h = lane.hand_codes("tt")
    for analysis, name in (("tran", "lane.sp"), ("start", "lane_start.sp"), ("op", "lane_op.sp")):
        lane.write_deck(tmp_path, str(rundeck_header), None, "tt", h["codes"], h["ck_delay_s"], analysis)
        _check((tmp_path / name).read_text(), f"lane {analysis} (rundeck header)")


def test_pulse_codes_deck(tmp_path, rundeck_header):
    import pulse_codes
    _check(pulse_codes.deck(15, tmp_path), "pulse_codes", prelude=[f".include {rundeck_header}"])


def test_channel_decks():
    """channel/pulse.py's ac and tran decks on the project's channel (no kit header: the
    channel is R, L, C and T lines)."""
    from channel import pulse
    _check(pulse.ac_deck(pulse.CHANNEL_SP), "channel ac")
    _check(pulse.tran_deck(pulse.CHANNEL_SP), "channel tran")


# ---------------------------------------------------------------- the slicers' offset
def test_offset_decks(tmp_path):
    import offset
    hdr, net = dc.signoff_files(tmp_path, CONFIGS[0], "offset")
    offset.write_deck(tmp_path, str(hdr), str(net))
    _check((tmp_path / "offset.sp").read_text(), "offset")
    names = [n for n, text in _partstart_decks(tmp_path, offset.start_plan(), str(hdr), str(net))
             if _check(text, f"offset start partition {n}")]
    assert "mon" in names and "summer" in names


def test_az_sweep_decks(tmp_path, monkeypatch):
    import az_sweep
    monkeypatch.setenv("PDK_ROOT", str(dc.pdk_root()))     # az_sweep reads it; /opt/pdk if unset
    hdr, _ = az_sweep.header(tmp_path, "tt")
    net = az_sweep.cells(tmp_path)
    _check("\n".join(az_sweep.short_deck(hdr, net)), "az_sweep cal short")
    ev, tend = az_sweep.schedule(az_sweep.CODES, az_sweep.RAMP)
    _check("\n".join(az_sweep.sweep_deck(tmp_path, hdr, net, ev, tend, [])), "az_sweep")
    names = [n for n, text in _partstart_decks(tmp_path, az_sweep.start_plan(), str(hdr), str(net))
             if _check(text, f"az_sweep start partition {n}")]
    assert "mon" in names


# ---------------------------------------------------------------- the DFE loop
def test_dfe_loop_decks(tmp_path):
    import dfe_loop
    import start
    hdr, net = dc.signoff_files(tmp_path, CONFIGS[1], "dfe_loop")
    text = dfe_loop.DECK.read_text().replace("$ROOT", str(ROOT))
    title, body, ctrl = dfe_loop.split_deck(text)
    _check(dfe_loop.run_deck(title, body, ctrl, hdr, net, []), "dfe_loop run")
    noheat = start.no_selfheat_header(str(hdr), tmp_path)
    insts, _ = dfe_loop.instances(body)
    for name, keep, _ in dfe_loop.PARTITIONS:
        lines = dfe_loop.includes(title, noheat, net, dfe_loop.partition_body(body, insts, keep, {}))
        _check("\n".join(lines + [".end"]), f"dfe_loop start partition {name}")


# ---------------------------------------------------------------- the model's block benches
def _model_bodies():
    from model import blocks as B
    cm, t_s = 1.9, 60e-12
    yield "pulse_ac", B.pulse_ac_deck()
    yield "pulse", B.pulse_deck()[0]
    yield "clock", B.clock_deck(cm)[0]
    yield "latch", B.latch_deck(cm, t_s)[0]
    yield "taps", B.taps_deck(cm, t_s)[0]
    for i, case in enumerate(B.TRIM_CASES):
        yield f"trim{i}", B.trim_deck(cm, 1.2, case)


@pytest.mark.parametrize("mode", ["signoff", "hand"])
def test_model_block_decks(tmp_path, mode):
    """The decks of model/blocks.py's Runner: [title, its includes, body]; under signoff the
    model bench's header and netlist, by hand its hand_header and every build/cells netlist."""
    from model import blocks as B
    if mode == "signoff":
        includes = [str(f) for f in dc.signoff_files(tmp_path, CONFIGS[0], "model")]
    else:
        includes = [str(B.hand_header(tmp_path, "tt", str(dc.pdk_root())))]
        includes += [str(f) for f in dc.leaf_netlists()]
    bodies = list(_model_bodies())
    assert len(bodies) == 5 + len(B.TRIM_CASES)
    for name, body in bodies:
        _check("\n".join([f"model block bench {name}", *[f".include {f}" for f in includes], *body]),
               f"model {name} ({mode})")


# ---------------------------------------------------------------- the hand-over bench
@pytest.mark.parametrize("pos", [1, 3])
def test_handover_deck(pos, rundeck_header):
    import handover
    text, _ = handover.deck(pos)
    _check(text, f"handover --pos {pos}", prelude=[f".include {rundeck_header}"])
