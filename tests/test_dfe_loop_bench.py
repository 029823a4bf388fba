"""Tests of the dfe_loop command bench's start (benches/dfe/dfe_loop.py): its partitions of the
deck, the partition decks it writes, the gain that sets the input amplitude and the figures it
takes from the run's log. The simulations themselves are signoff's runs (signoff sim ... dfe_loop).
"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dfe"))
import dfe_loop as B  # noqa: E402

TOY = """toy title
* a comment
Vvcc vcc 0 {vcc}
Iib vdb ib 100u
Rk k0 0 1k
Csm a_p 0 20f
Rin src a_p 200
Vsrc src 0 1
xa a_p a_n q_p q_n ib k0
+ vcc 0 cella
xb q_p q_n z_p z_n vcc 0 cellb
.control
tran 1p 1n
.endc
.end
"""


def test_split_deck_joins_continuations():
    title, body, ctrl = B.split_deck(TOY)
    assert title == "toy title"
    assert "xa a_p a_n q_p q_n ib k0 vcc 0 cella" in body
    assert ctrl == ["tran 1p 1n"]
    assert not any(b.strip() == ".end" for b in body)


def test_deck_without_control_fails():
    with pytest.raises(B.BenchError):
        B.split_deck("t\nR1 a 0 1k\n.end\n")


def test_instances_and_cells():
    _, body, _ = B.split_deck(TOY)
    nets, cells = B.instances(body)
    assert nets["xa"] == ["a_p", "a_n", "q_p", "q_n", "ib", "k0", "vcc", "0"]
    assert cells == {"xa": "cella", "xb": "cellb"}


def test_partition_keeps_its_own_and_drives_inputs():
    _, body, _ = B.split_deck(TOY)
    nets, _ = B.instances(body)
    # partition of xb alone: xa, and the bench elements on xa's nets, are dropped
    part = B.partition_body(body, nets, ("xb",), {"q_p": 2.4, "q_n": 2.3})
    text = "\n".join(part)
    assert "xb q_p" in text and "xa " not in text
    assert "Iib" not in text and "Csm" not in text and "Rin" not in text and "Rk" not in text
    assert "Vsrc src 0 1" in text and "Vvcc" in text          # bench nodes only: kept
    assert "vstart_q_p q_p_start 0 2.4\nrstart_q_p q_p_start q_p 100" in text
    assert "vstart_q_n q_n_start 0 2.3" in text


def test_partition_puts_a_norton_resistor_across_current_sources():
    _, body, _ = B.split_deck(TOY)
    nets, _ = B.instances(body)
    part = B.partition_body(body, nets, ("xa",), {})
    assert "Iib vdb ib 100u" in part
    assert f"rstart_iib vdb ib {B.START_NORTON}" in part
    assert "Csm a_p 0 20f" in part and "Rk k0 0 1k" in part


def test_every_instance_of_the_bench_is_in_one_partition():
    _, body, _ = B.split_deck(B.DECK.read_text())
    nets, _ = B.instances(body)
    B.check_partitions(nets)
    for name, keep, outputs in B.PARTITIONS:
        mine = set(n for i in keep for n in nets[i])
        assert set(outputs) <= mine, name
    for n in B.GUESSED:
        assert any(n in nets[i] for i in nets)


def test_partition_check_fails_on_a_stray_or_missing_instance():
    _, body, _ = B.split_deck(B.DECK.read_text())
    nets, _ = B.instances(body)
    with pytest.raises(B.BenchError):
        B.check_partitions(dict(nets, xnew=["a", "b"]))
    with pytest.raises(B.BenchError):
        B.check_partitions({k: v for k, v in nets.items() if k != "xsp"})


def test_gain_known_answer_and_sign():
    # the input is at its -1 level at the start: a positive gain makes ld_p below ld_n
    assert B.gain_o({"xho.ld_p": 2.30, "xho.ld_n": 2.32}, 0.04) == pytest.approx(0.5)
    assert B.gain_o({"xho.ld_p": 2.30, "xho.ld_n": 2.34}, 0.04) == pytest.approx(1.0)
    with pytest.raises(B.BenchError):
        B.gain_o({"xho.ld_p": 2.32, "xho.ld_n": 2.30}, 0.04)       # swapped sign
    with pytest.raises(B.BenchError):
        B.gain_o({"xho.ld_p": 2.30}, 0.04)                        # missing node
    with pytest.raises(B.BenchError):
        B.gain_o({"xho.ld_p": 2.3, "xho.ld_n": 2.3}, 0.04)         # no gain


def test_set_amp():
    deck = B.DECK.read_text()
    out = B.set_amp(deck, 0.05)
    assert "Vamp ampx 0 0.05\n" in out and out.count("Vamp ampx") == 1
    with pytest.raises(B.BenchError):
        B.set_amp(deck.replace("Vamp ampx 0", "Vampx ampx 0"), 0.05)


def test_figures_from_log():
    log = "\n".join(f"{n}           =  1.{k}e+00 at= 1e-9" for k, n in enumerate(B.FIGURES))
    got = B.figures_from_log(log)
    assert got["vce_m1_min"] == pytest.approx(1.0) and got["sum_cm_v"] == pytest.approx(1.4)
    with pytest.raises(B.BenchError):
        B.figures_from_log("\n".join(log.splitlines()[1:]))


def test_read_raw_op(tmp_path):
    p = tmp_path / "op.raw"
    p.write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.5\n\t-0.25\n")
    assert B.read_raw_op(p) == {"v(a)": 1.5, "v(b)": -0.25}
    p.write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.5\n")
    with pytest.raises(B.BenchError):
        B.read_raw_op(p)


# The start's attempts (start.run_attempts over start.ATTEMPTS), with a stand-in for ngspice:
# a toy deck of three partitions, the middle one with an input guessed from the last.
TOY_LOOP = """toy loop
Vvcc vcc 0 2.5
xa in q_p q_n vcc 0 cella
xb q_p q_n fb z_p vcc 0 cellb
xc z_p fb vcc 0 cellc
.control
tran 1p 1n
.endc
.end
"""
TOY_CELLS = """.subckt cella in q_p q_n vcc vss
R1 q_p vcc 1k
.ends
.subckt cellb a b fb z vcc vss
xsw a b z vcc vss lat_in1
.ends
.subckt cellc z fb vcc vss
R1 z fb 1k
.ends
.subckt lat_in1 a b out vcc vss
XRSC vcc sc vss rhigh w=0.5e-6 l=385e-6 m=1 b=0
.ends
"""
# converge but under KLU, and where fb is guessed only at the 0.20 V guess (vcc - 0.2 = 2.3 V);
# MODE=error: exit 0 with a raw but an 'Error' line; MODE=noraw: exit 0 and no raw
FAKE_NGSPICE = r'''
import os, re, sys
deck = open(sys.argv[1]).read()
mode = os.environ.get("FAKE_MODE", "")
raw = re.search(r"^write (\S+)$", deck, re.M).group(1)
if mode == "noraw":
    sys.exit(0)
if mode != "error" and (re.search(r"^\.option rshunt=1e9 klu$", deck, re.M) or (
        "vstart_fb" in deck and "vstart_fb fb_start 0 2.3\n" not in deck)):
    print("Error: singular matrix"); sys.exit(1)
names = ["v(vcc)", "v(q_p)", "v(q_n)", "v(z_p)", "v(fb)"]
with open(raw, "w") as f:
    f.write("Variables:\n" + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)))
    f.write("Values:\n 0\t2.5\n\t2.4\n\t2.3\n\t2.35\n\t2.25\n")
if mode == "error":
    print("Error: The operating point could not be simulated successfully.")
'''


def _toy_start(tmp_path, monkeypatch, mode=""):
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    kit = tmp_path / "kit"
    kit.mkdir()
    header = kit / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TOY_CELLS)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(B, "GUESSED", ("fb",))
    monkeypatch.setenv("FAKE_MODE", mode)
    parts = (("pa", ("xa",), ("q_p", "q_n")), ("pb", ("xb",), ("z_p",)), ("pc", ("xc",), ("fb",)))
    monkeypatch.setattr(B, "PARTITIONS", parts)
    msgs = []
    call = lambda: B.solve(run, TOY_LOOP, header, netlist, str(kit), parts,
                           (sys.executable, str(fake)), msgs.append)
    return run, call, msgs


def test_start_tries_the_lane_attempts_in_order_until_one_converges(tmp_path, monkeypatch):
    run, call, msgs = _toy_start(tmp_path, monkeypatch)
    joined, raws, used = call()
    assert B.ATTEMPTS == B.start.ATTEMPTS
    assert B.ATTEMPTS[:4] == ((0.12, "sparse"), (0.12, "klu"), (0.10, "sparse"), (0.20, "sparse"))
    assert used == {"pa": (1, 0.12, "sparse"), "pb": (4, 0.2, "sparse"), "pc": (1, 0.12, "sparse")}
    failed = sorted(p.name for p in run.glob("start_*.failed.log"))
    assert failed == ["start_pb.klu.0.12.failed.log", "start_pb.sparse.0.1.failed.log",
                      "start_pb.sparse.0.12.failed.log"]
    assert sum("found no operating point" in m for m in msgs) == 3     # every failure logged
    assert "attempt 4 (sparse, guess vcc - 0.2 V)" in msgs[-2]
    deck = (run / "start_pb.sp").read_text()
    assert ".nodeset v(xb.xsw.sc)=2.5\n" in deck                   # the cal short's gate at vcc
    assert ".nodeset" not in (run / "start_pa.sp").read_text()
    assert joined["z_p"] == pytest.approx(2.35) and raws["pc"]["fb"] == pytest.approx(2.25)
    assert B.attempts_text(used).startswith("pa 1 (sparse 0.12), pb 4 (sparse 0.2)")


def test_start_fails_when_every_attempt_fails(tmp_path, monkeypatch):
    run, call, msgs = _toy_start(tmp_path, monkeypatch)
    monkeypatch.setattr(B, "ATTEMPTS", ((0.12, "sparse"), (0.12, "klu")))   # fb never at 2.3 V
    with pytest.raises(B.BenchError, match="partition pb .* 2 attempts"):
        call()
    assert len(list(run.glob("start_pb.*.failed.log"))) == 2
    assert sum("found no operating point" in m for m in msgs) == 2


@pytest.mark.parametrize("mode", ["error", "noraw"])
def test_start_exit_0_with_an_error_line_or_no_raw_is_a_failure(tmp_path, monkeypatch, mode):
    run, call, msgs = _toy_start(tmp_path, monkeypatch, mode)
    with pytest.raises(B.BenchError, match="partition pa"):
        call()
    assert len(list(run.glob("start_pa.*.failed.log"))) == len(B.ATTEMPTS)
    assert not (run / "start_pa.raw").exists() or mode == "error"


def test_extracted_names_of_the_real_deck():
    deck = B.DECK.read_text()
    out = B.extracted_names(deck)
    assert "v(xhe.xsum_em1)" in out and "v(xhe.xsum.em1)" not in out
    assert out.count("v(xhe.ld_p)") == deck.count("v(xhe.ld_p)")   # the half's own nets stay
    with pytest.raises(B.BenchError):
        B.extracted_names(deck.replace("v(xhe.xsum.em1)", "v(xhe.xsum.em2)"))
