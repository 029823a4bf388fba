"""The lane_lp bench (benches/lane/lane.py --low-power, benches/lane/lp_switch.py): the logic
trained in full mode and switched to low power, pd_tap2 and pd_err to the lane, its printed
figures; ngspice stood in."""
import copy
import json
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402
import lp_switch  # noqa: E402
from test_lane_bench import GOOD, elements  # noqa: E402
from test_lane_bench import stand_in as lane_stand_in  # noqa: E402

PINS = dict(spare_pos=2, cal=0)
LP_RESULT = dict(
    train_done=True, train_fail=False, train_time_us=12.0, status={}, switched=True,
    t_switch_us=12.04, t_lp_us=14.1,
    codes_full=dict(GOOD["codes"], trim_de=4, spare_pos=1, cal=0, pd_tap2=0, pd_err=0),
    codes_lp=dict(GOOD["codes"], **PINS, pd_tap2=1, pd_err=1),
    codes_after=dict(GOOD["codes"], trim_s=2, spare_pos=1, cal=1, pd_tap2=1, pd_err=1),
    spare_seen=[1, 2], pd_seen=[[1, 1]], violations=[])


def test_the_pd_pins_reach_the_lane(tmp_path):
    h = lane.hand_codes("tt")
    lane.write_deck(tmp_path, "/h/h.spice", "/h/n.spice", "tt", h["codes"], h["ck_delay_s"])
    e = elements((tmp_path / "lane.sp").read_text())
    assert e["r_pd_tap2"] == ["0", "pd_tap2"] and e["r_pd_err"] == ["0", "pd_err"]
    lane.write_deck(tmp_path, "/h/h.spice", "/h/n.spice", "tt", h["codes"], h["ck_delay_s"],
                    pd=dict(pd_tap2=1, pd_err=1))
    text = (tmp_path / "lane.sp").read_text()
    e = elements(text)
    assert e["r_pd_tap2"] == ["vdd_b", "pd_tap2"] and e["r_pd_err"] == ["vdd_b", "pd_err"]
    assert "r_pd_tap2 vdd_b pd_tap2 1k" in text
    # the lane gets the pins it names, one each way
    lane.write_deck(tmp_path, "/h/h.spice", "/h/n.spice", "tt", h["codes"], h["ck_delay_s"],
                    pd=dict(pd_tap2=1, pd_err=0))
    e = elements((tmp_path / "lane.sp").read_text())
    assert e["r_pd_tap2"][0] == "vdd_b" and e["r_pd_err"][0] == "0"


@pytest.mark.parametrize("pd", [dict(pd_tap2=1), dict(pd_tap2=2, pd_err=1),
                                dict(pd_tap2=True, pd_err=1), None, "11"])
def test_bad_pd_levels_fail(pd):
    with pytest.raises(lane.LaneError):
        lane.pd_sources(pd)


def test_the_mon0_chain_is_saved(tmp_path):
    h = lane.hand_codes("tt")
    lane.write_deck(tmp_path, "/h/h.spice", "/h/n.spice", "tt", h["codes"], h["ck_delay_s"])
    save = [ln for ln in (tmp_path / "lane.sp").read_text().splitlines() if ln.startswith("save ")][0]
    for v in lane.MON0_CHAIN_VECTORS + ("v(xlane.cka_p)", "v(mon0)", "v(ck312)"):
        assert f" {v}" in save
    # the nets are the lane's: D_e's latch output (dfe_half xhe's q) and mon0's clock pins
    text = lane.LANE_SP.read_text()
    lines = text.splitlines()
    k = [i for i, l in enumerate(lines) if l.startswith("xhe ")][0]
    assert lines[k + 1].startswith("+ cka_n cka_p ckb_p ckb_n qde_p qde_n ")   # ckl, ck2, q ports
    xmon0 = [l for l in text.splitlines() if l.startswith("xmon0 ")][0].split()
    assert xmon0[1:11] == ["qde_p", "qde_n", "ckb_p", "ckb_n", "mci_p", "mci_n", "mck_p", "mck_n",
                           "ck125m", "ckl"]


def test_the_switch_result_is_judged():
    codes, pd = lp_switch.check(copy.deepcopy(LP_RESULT))
    assert codes == GOOD["codes"] and pd == dict(pd_tap2=1, pd_err=1)
    # the codes are those of the first low-power cycle, not train_done's (trim_de 4 there)
    assert codes["trim_de"] == GOOD["codes"]["trim_de"] != LP_RESULT["codes_full"]["trim_de"]


def _bad(**kw):
    r = copy.deepcopy(LP_RESULT)
    for k, v in kw.items():
        if "." in k:
            a, b = k.split(".")
            r[a][b] = v
        else:
            r[k] = v
    return r


@pytest.mark.parametrize("r, why", [
    (_bad(train_done=False), "train_done"), (_bad(train_fail=True), "train_done"),
    (_bad(switched=False), "did not rise"), (_bad(**{"codes_lp.pd_err": 0}), "pd_err"),
    (_bad(pd_seen=[[0, 0], [1, 1]]), "seen"), (_bad(spare_seen=[1, 2, 3]), "spare_pos"),
    (_bad(spare_seen=[]), "spare_pos"), (_bad(**{"codes_lp.tap2": 5}), "tap2"),
    (_bad(**{"codes_after.dlev": 3}), "dlev"), (_bad(**{"codes_full.tap1": 1}), "tap1"),
    (_bad(violations=[[1.0, 2, 1, "x"]]), "make-before-break")])
def test_a_bad_switch_fails(r, why):
    with pytest.raises(lp_switch.LowPowerError, match=why):
        lp_switch.check(r)


class FakeSwitch:
    def __init__(self, result):
        self.result, self._r = None, result

    def __call__(self, params, ctle, run_dir, mode="full"):
        self.result = self._r
        return dict(codes=dict(self._r["codes"]), train_done=True, train_fail=False,
                    train_time_us=12.0)


def lp_pipeline():
    m = types.ModuleType("pipeline")

    def run(run_dir, mode="full", log=None, train=None):
        r = train({}, 9, run_dir)
        return dict(GOOD, codes=r["codes"])
    m.run = run
    return m


def test_the_low_power_codes_are_the_switch_s(tmp_path):
    sw = FakeSwitch(dict(LP_RESULT, codes=dict(GOOD["codes"], tap1=7), pd=dict(pd_tap2=1, pd_err=1)))
    c = lane.low_power_codes(tmp_path, importer=lp_pipeline, switch=sw)
    assert c["codes"]["tap1"] == 7 and c["pd"] == dict(pd_tap2=1, pd_err=1)
    assert "low power" in c["source"]


@pytest.mark.parametrize("pd", [None, dict(pd_tap2=0, pd_err=0), dict(pd_tap2=1, pd_err=0)])
def test_low_power_codes_without_pd_high_fail(tmp_path, pd):
    sw = FakeSwitch(dict(LP_RESULT, codes=dict(GOOD["codes"]), pd=pd))
    with pytest.raises(lane.LaneError, match="pd_tap2"):
        lane.low_power_codes(tmp_path, importer=lp_pipeline, switch=sw)


def test_a_switch_that_fails_fails_the_bench(tmp_path):
    def boom(params, ctle, run_dir, mode="full"):
        raise lp_switch.LowPowerError("low-power mode: spare_pos seen [1, 2, 3]")
    boom.result = None
    with pytest.raises(lane.LaneError, match="spare_pos"):
        lane.low_power_codes(tmp_path, importer=lp_pipeline, switch=boom)


def stand_in(monkeypatch, tmp_path, eye=100.0):
    """test_lane_bench's stand-ins for ngspice, the start and the measurements."""
    return lane_stand_in(monkeypatch, tmp_path, eye=eye)[0]


def _figures(out):
    return {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in out.splitlines()
            if "=" in ln and not ln.startswith("#")}


def test_the_low_power_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    env = stand_in(monkeypatch, tmp_path)
    sw = FakeSwitch(dict(LP_RESULT, codes=dict(GOOD["codes"]), pd=dict(pd_tap2=1, pd_err=1)))
    monkeypatch.setattr(lane, "model_eye_lp", lambda chosen: 90.0)
    lane.run_lane(env, use_pipeline=True, importer=lp_pipeline, low_power=True, switch=sw)
    out = capsys.readouterr().out
    f = _figures(out)
    assert f == dict(bit_errors=0, bits_checked=256, energy_pj_per_bit=10.0, mon_even_mismatches=0,
                     mon0_short_compared=4, mon0_short_mismatches=0)
    # the eye and the model's eye error are info only in low power (no row reads them)
    assert "# info_eye (summer outputs" in out and "100.0 mVppd" in out
    assert "info_model_eye_lp_mv: 90.0 (the model, tap 2 parked, 10.0 % from" in out
    assert "pd_tap2 1, pd_err 1" in out
    e = elements((tmp_path / "lane.sp").read_text())
    assert e["r_pd_tap2"][0] == "vdd_b" and e["r_pd_err"][0] == "vdd_b"


def test_the_full_run_keeps_its_eye_figures(monkeypatch, tmp_path, capsys):
    env = stand_in(monkeypatch, tmp_path)
    lane.run_lane(env, use_pipeline=False)
    f = _figures(capsys.readouterr().out)
    assert {"eye_height_mv", "eye_width_ui", "mon0_short_compared"} <= set(f)
    e = elements((tmp_path / "lane.sp").read_text())
    assert e["r_pd_tap2"][0] == "0" and e["r_pd_err"][0] == "0"


def test_hand_codes_in_low_power(monkeypatch, tmp_path, capsys):
    env = stand_in(monkeypatch, tmp_path)
    lane.run_lane(env, use_pipeline=False, low_power=True)
    out = capsys.readouterr().out
    assert "eye_height_mv =" not in out and "hand codes, low power" in out
    e = elements((tmp_path / "lane.sp").read_text())
    assert e["r_pd_tap2"][0] == "vdd_b"


def test_the_command_line_flag(monkeypatch):
    seen = {}
    monkeypatch.setattr(lane, "run_lane", lambda env, **kw: seen.update(kw))
    assert lane.main(["--low-power"]) == 0
    assert seen == dict(use_pipeline=True, low_power=True)
    assert lane.main([]) == 0 and seen == dict(use_pipeline=True, low_power=False)


def test_the_switch_on_the_logic(tmp_path):
    # crestrx_ctrl in Icarus on the model's typical-corner set: trained in full mode, then low
    # power: pd_tap2 and pd_err high from the first low-power step, the trained taps kept
    from model import pda
    p = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())
    pk = pda.pick(p)
    sw = lp_switch.LowPowerSwitch()
    r = sw(dict(p, t_sample_s=pk["t_c"]), pk["ctle"], tmp_path)
    assert r["train_done"] and not r["train_fail"]
    res = sw.result
    assert res["pd"] == dict(pd_tap2=1, pd_err=1)
    assert res["t_lp_us"] > res["t_switch_us"] > res["train_time_us"] > 0
    assert res["codes_full"]["pd_tap2"] == 0 and res["codes_lp"]["pd_tap2"] == 1
    for k in lp_switch.KEPT:
        assert res["codes_full"][k] == res["codes_lp"][k] == r["codes"][k]
    assert set(res["spare_seen"]) == {1, 2}
    with pytest.raises(ValueError):
        sw(dict(p, t_sample_s=pk["t_c"]), pk["ctle"], tmp_path, mode="low_power")
