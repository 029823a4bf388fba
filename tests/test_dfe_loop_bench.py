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
    for n in B.GUESS_BELOW_VCC:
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
