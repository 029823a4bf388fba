"""Tests of the logic's timing tools (rtl/sta/): the port check on tiny netlists of the kit's
cells, and the STA runner's reading of OpenSTA on a tiny netlist of two of the kit's flip-flops
with a known answer (docs/logic_timing.md). They need yosys, sta and the kit (PDK_ROOT)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "sta"))

import check_ports as CP  # noqa: E402
import sta_report as SR  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" \
    / "lib"
TYP = KIT / "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW = KIT / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST = KIT / "sg13g2_stdcell_fast_1p32V_m40C.lib"


# ---------------------------------------------------------------- the port check
PORTS_V = """
module t (input clk, input rst_n, input a, output q, output y, output c, output p,
          output [1:0] bus);
  wire n;
  sg13g2_dfrbpq_1 ff (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(q));
  sg13g2_dfrbp_1 ffn (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(n), .Q_N(bus[0]));
  sg13g2_inv_1 g (.A(q), .Y(y));
  sg13g2_nand2_1 gb (.A(q), .B(n), .Y(bus[1]));
  sg13g2_tielo t0 (.L_LO(c));
  assign p = a;
endmodule
"""


@pytest.fixture(scope="module")
def ports_json(tmp_path_factory):
    d = tmp_path_factory.mktemp("ports")
    (d / "t.v").write_text(PORTS_V)
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {TYP}; read_verilog {d / 't.v'}; "
                    f"hierarchy -top t; write_json {d / 't.json'}"], check=True)
    return d / "t.json"


def test_port_from_flip_flop_passes(ports_json, capsys):
    ok, fails, consts, n_ff = CP.check(ports_json, TYP, "t", ["q"])
    assert ok and not fails and n_ff == 1
    assert "1 from flip-flops, 0 constant, 0 from anything else (pass)" in capsys.readouterr().out
    assert CP.main([str(ports_json), "--liberty", str(TYP), "--top", "t", "--ports", "q"]) == 0


def test_port_from_gate_fails_naming_bit_and_driver(ports_json, capsys):
    ok, fails, _, _ = CP.check(ports_json, TYP, "t", ["y"])
    assert not ok and [f[0] for f in fails] == ["y"]
    assert "sg13g2_inv_1 g pin Y" in fails[0][1]
    assert "FAIL y: driven by a gate: sg13g2_inv_1 g pin Y" in capsys.readouterr().out
    assert CP.main([str(ports_json), "--liberty", str(TYP), "--top", "t", "--ports", "y"]) == 1


def test_bus_names_the_failing_bit_only(ports_json):
    # bus[0] from a flip-flop's Q_N passes, bus[1] from a nand fails
    ok, fails, _, n_ff = CP.check(ports_json, TYP, "t", ["bus"])
    assert not ok and n_ff == 1 and [f[0] for f in fails] == ["bus[1]"]
    assert "sg13g2_nand2_1 gb pin Y" in fails[0][1]


def test_tie_cell_is_constant_and_printed(ports_json, capsys):
    ok, fails, consts, n_ff = CP.check(ports_json, TYP, "t", ["c"])
    assert ok and n_ff == 0 and consts == [("c", "sg13g2_tielo t0 pin L_LO")]
    assert "port check: c is constant" in capsys.readouterr().out


def test_port_from_input_fails(ports_json):
    ok, fails, _, _ = CP.check(ports_json, TYP, "t", ["p"])
    assert not ok and "input port a" in fails[0][1]


def test_missing_or_garbled_netlist_fails(ports_json, tmp_path):
    lib = ["--liberty", str(TYP), "--top", "t", "--ports", "q"]
    assert CP.main([str(tmp_path / "none.json")] + lib) == 2
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"t": {"ports": ')
    assert CP.main([str(bad)] + lib) == 2
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"modules": {"u": {"ports": {}, "cells": {}}}}))
    assert CP.main([str(other)] + lib) == 2
    # a port the netlist doesn't have, a Liberty that isn't there
    assert CP.main([str(ports_json), "--liberty", str(TYP), "--top", "t", "--ports", "zz"]) == 2
    assert CP.main([str(ports_json), "--liberty", str(tmp_path / "no.lib"), "--top", "t"]) == 2


def test_kit_liberty_flip_flops_and_ties():
    lib = CP.read_liberty(TYP)
    assert lib["sg13g2_dfrbpq_1"]["ff_pins"] == {"Q"}
    assert lib["sg13g2_dfrbp_1"]["ff_pins"] == {"Q", "Q_N"}
    assert lib["sg13g2_tiehi"]["tie"] == {"L_HI": "1"}
    assert not lib["sg13g2_dlhq_1"]["ff_pins"]          # a latch is not a flip-flop
    assert not lib["sg13g2_buf_1"]["ff_pins"] and not lib["sg13g2_buf_1"]["tie"]


# ---------------------------------------------------------------- the STA runner
# two of the kit's flip-flops through four cells, one clock
TINY_V = """
module tiny (input clk, input rst_n, input d, output q);
  wire a, n1, n2, n3, n4;
  sg13g2_dfrbpq_1 ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(a));
  sg13g2_inv_1 g1 (.A(a), .Y(n1));
  sg13g2_buf_1 g2 (.A(n1), .X(n2));
  sg13g2_inv_1 g3 (.A(n2), .Y(n3));
  sg13g2_buf_1 g4 (.A(n3), .X(n4));
  sg13g2_dfrbpq_1 ff2 (.CLK(clk), .D(n4), .RESET_B(rst_n), .Q(q));
endmodule
"""


def tiny_sdc(period, extra="", outputs=True):
    s = f"""create_clock -name clk -period {period} [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {{d rst_n}}]
set_false_path -from [get_ports rst_n]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
{extra}
"""
    if outputs:
        s += "set_output_delay 0.1 -clock clk [get_ports q]\n"
    return s


def run_tiny(tmp_path, period, extra="", outputs=True, lib=SLOW, name="slow"):
    (tmp_path / "tiny.v").write_text(TINY_V)
    sdc = tmp_path / f"tiny_{period}.sdc"
    sdc.write_text(tiny_sdc(period, extra, outputs))
    return SR.run_corner(name, lib, tmp_path / "tiny.v", sdc, tmp_path / f"out_{period}",
                         wire_load="1k", top="tiny", edges=("ff1", "ff2"))


def test_known_answer_period_moves_setup_not_hold(tmp_path):
    r4, log4 = run_tiny(tmp_path, 4.0)
    r5, _ = run_tiny(tmp_path, 5.0)
    # the worst setup path is ff1 -> ff2 through the four cells, the worst hold too
    for r in (r4, r5):
        assert r["setup_paths"][0]["start"] == "ff1/CLK" or r["setup_paths"][0]["start"].startswith("ff1")
        assert r["setup_paths"][0]["end"] == "ff2/D"
        assert r["derate"] == ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
        assert r["wire_load"] == "1k" and r["cells"] == 6 and r["unconstrained_endpoints"] == 0
        assert SR.judge(r, edge_setup=None, edge_hold=None) == []
    # one ns more of period: one ns more of setup slack, the same hold slack
    assert r5["setup_slack_ns"] - r4["setup_slack_ns"] == pytest.approx(1.0, abs=1e-3)
    assert r5["hold_slack_ns"] == pytest.approx(r4["hold_slack_ns"], abs=1e-4)
    # the setup check is made on the next edge, the hold check on the launch edge itself
    assert r4["edges"]["setup"] == ("clk", "rise", 0.0, "clk", "rise", 4.0)
    assert r4["edges"]["hold"] == ("clk", "rise", 0.0, "clk", "rise", 0.0)
    assert SR.judge(r4, edge_setup=4.0, edge_hold=0.0) == []
    assert SR.judge(r4, edge_setup=4.0, edge_hold=-4.0) != []
    # the slack is the data path's: at 4 ns the path takes 4 ns less the slack, the same at 5 ns
    assert 0.5 < 4.0 - r4["setup_slack_ns"] < 3.0
    assert "sg13g2_inv_1" in log4.read_text()


def test_hold_multicycle_moves_the_hold_edge(tmp_path):
    """set_multicycle_path -hold 1 -start (the SDC's crossing statement): the hold check's
    capture edge one launch period before the launch, the setup check left alone."""
    r, _ = run_tiny(tmp_path, 4.0, "set_multicycle_path -hold 1 -start -from [get_cells ff1] "
                    "-to [get_cells ff2]")
    assert r["edges"]["setup"][5] - r["edges"]["setup"][2] == pytest.approx(4.0)
    assert r["edges"]["hold"][5] - r["edges"]["hold"][2] == pytest.approx(-4.0)
    assert SR.judge(r, edge_setup=4.0, edge_hold=-4.0) == []


def test_negative_slack_fails(tmp_path):
    r, _ = run_tiny(tmp_path, 0.5)
    assert r["setup_slack_ns"] < 0
    assert any("setup slack" in b for b in SR.judge(r))
    (tmp_path / "tiny.v").write_text(TINY_V)
    sdc = tmp_path / "short.sdc"
    sdc.write_text(tiny_sdc(0.5))
    argv = ["--netlist", str(tmp_path / "tiny.v"), "--sdc", str(sdc), "--top", "tiny",
            "--corner", f"slow={SLOW}", "--out", str(tmp_path / "o")]
    assert SR.main(argv) == 1
    sdc.write_text(tiny_sdc(4.0))
    assert SR.main(argv) == 0


def test_unconstrained_endpoint_fails(tmp_path):
    r, _ = run_tiny(tmp_path, 4.0, outputs=False)      # q has no output delay
    assert r["unconstrained_endpoints"] == 1
    bad = SR.judge(r)
    assert any("1 unconstrained endpoints" in b for b in bad)
    assert any("missing set_output_delay" in b for b in bad)


def test_sdc_that_matches_nothing_fails(tmp_path):
    r, _ = run_tiny(tmp_path, 4.0, "set_false_path -to [get_pins nowhere/D]")
    assert r["sdc_warnings"] and any("reading the SDC" in b for b in SR.judge(r))


def test_missing_liberty_netlist_or_sdc_fails(tmp_path):
    (tmp_path / "tiny.v").write_text(TINY_V)
    sdc = tmp_path / "t.sdc"
    sdc.write_text(tiny_sdc(4.0))
    with pytest.raises(SR.ReportError, match="no Liberty"):
        SR.run_corner("slow", tmp_path / "none.lib", tmp_path / "tiny.v", sdc, tmp_path, top="tiny")
    with pytest.raises(SR.ReportError, match="no netlist"):
        SR.run_corner("slow", SLOW, tmp_path / "none.v", sdc, tmp_path, top="tiny")
    with pytest.raises(SR.ReportError, match="no SDC"):
        SR.run_corner("slow", SLOW, tmp_path / "tiny.v", tmp_path / "none.sdc", tmp_path,
                      top="tiny")
    # a Liberty that is there but is not one: OpenSTA's own error
    junk = tmp_path / "junk.lib"
    junk.write_text("this is not a liberty file {")
    with pytest.raises(SR.ReportError):
        SR.run_corner("slow", junk, tmp_path / "tiny.v", sdc, tmp_path, top="tiny")
    # a netlist older than its sources
    src = tmp_path / "src.sv"
    src.write_text("// newer")
    os.utime(tmp_path / "tiny.v", (1, 1))
    assert SR.main(["--netlist", str(tmp_path / "tiny.v"), "--sdc", str(sdc), "--top", "tiny",
                    "--corner", f"slow={SLOW}", "--newer-than", str(src)]) == 1


def test_garbled_log_fails(tmp_path):
    _, log = run_tiny(tmp_path, 4.0)
    text = log.read_text()
    assert SR.parse_log(text)["setup_slack_ns"] > 0
    with pytest.raises(SR.ReportError, match="does not end"):
        SR.parse_log(text.replace("crestrx_sta: done", ""))
    with pytest.raises(SR.ReportError, match="never ends"):
        SR.parse_log(text.replace("crestrx_sta: setup_json end", ""))
    with pytest.raises(SR.ReportError, match="not JSON"):
        SR.parse_log(text.replace('"slack"', 'slack', 1))
    with pytest.raises(SR.ReportError, match="not a number"):
        SR.parse_log(text.replace("worst slack max ", "worst slack max x", 1))
    with pytest.raises(SR.ReportError, match="OpenSTA"):
        SR.parse_log("Error 232: something failed\n" + text)
    with pytest.raises(SR.ReportError, match="no part 'check_setup'"):
        SR.parse_log(text.replace("crestrx_sta: check_setup begin", "").replace(
            "crestrx_sta: check_setup end", ""))
    with pytest.raises(SR.ReportError):
        SR.parse_log("")
    # the two readings of the worst slack must agree
    i = text.index("worst slack max ")
    j = text.index("\n", i)
    with pytest.raises(SR.ReportError, match="worst path"):
        SR.parse_log(text[:i] + "worst slack max 9.0000" + text[j:])


def test_fast_corner_runs_too(tmp_path):
    r, _ = run_tiny(tmp_path, 4.0, lib=FAST, name="fast")
    rs, _ = run_tiny(tmp_path, 4.0)
    assert r["corner"] == "fast" and r["setup_slack_ns"] > rs["setup_slack_ns"]
