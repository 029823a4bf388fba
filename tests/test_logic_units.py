"""Unit tests of the logic's modules, each built alone in Icarus (cocotb 2.1 through its
runner): crestrx_search, crestrx_sslms, crestrx_moncheck, crestrx_seq and crestrx_regs, each
against the known answers its header gives (rtl/*.sv). The cocotb cases are in tests/units/
(<module>_tb.py, one docstring a case says what it checks); each build's cases run in one
simulation (a session fixture) and each case is a pytest test here, so a miss names its case.
The cases are read from the cocotb modules themselves, so none is left out. Parameters are set
small where that makes a case short; each build below says which and why.

A case marked xfail is a place where the module does something its header says it must not:
it stays in as a listed miss (strict=False: it passes once the RTL is fixed)."""
import re
import sys
from pathlib import Path

import pytest

UNITS = Path(__file__).resolve().parent / "units"
sys.path.insert(0, str(UNITS))

import unit_harness as harness  # noqa: E402

import cocotb_tools.runner  # noqa: E402,F401  (a missing cocotb fails, not skips)


def tb_cases(tb):
    """The cocotb cases of tests/units/<tb>.py, in file order."""
    text = (UNITS / f"{tb}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text, re.M)


# ---------------------------------------------------------------------------------------------
# builds: (toplevel, cocotb module, HDL parameters, cases: None for every case of the module)
BUILDS = {
    # crestrx_search, on the lane's own parameters (already small: a window is 12 word cycles,
    # a sweep over the whole 7-bit range under 800 cycles)
    "search": ("crestrx_search", "search_tb", dict(W=7, WIN=8, BLANK=4, SAT=1, REV=2), None),
    # crestrx_sslms. "votes": K_TAP = K_LEV = 4 (a step from 4 votes, not 16) and WIN = 32
    # (not 512), so that a code crosses its range in some 30 cycles and a window is short; REV 3
    # and BAND 3 as on the lane; MON_BIT_E 6 and MON_BIT_O 17, places that do not overlap, so
    # that the test sets each sample's bits alone. "edge": the same with MON_BIT_E 0, MON_BIT_O
    # 31, places that reach into the previous word pair (bit 0's b(k-1), b(k-2) are bits 63, 62
    # of the pair before) and across the 32-bit words, under the channel model. "votes0": the
    # small one with MON_BIT_E 0, MON_BIT_O 17, the previous pair's bits under set votes.
    # "lane": the lane's parameters (K 16, WIN 512, bits 30 and 31), for what the time
    # constants decide (which of fail_pin and fail_cor a stuck error sign gives).
    "sslms-votes": ("crestrx_sslms", "sslms_tb",
                    dict(K_TAP=4, K_LEV=4, REV=3, WIN=32, BAND=3, MON_BIT_E=6, MON_BIT_O=17),
                    "votes"),
    "sslms-edge": ("crestrx_sslms", "sslms_tb",
                   dict(K_TAP=4, K_LEV=4, REV=3, WIN=32, BAND=3, MON_BIT_E=0, MON_BIT_O=31),
                   "channel"),
    "sslms-votes0": ("crestrx_sslms", "sslms_tb",
                     dict(K_TAP=4, K_LEV=4, REV=3, WIN=32, BAND=3, MON_BIT_E=0, MON_BIT_O=17),
                     ["prev_pair_bits_vote_for_bit_0"]),
    "sslms-lane": ("crestrx_sslms", "sslms_tb",
                   dict(K_TAP=16, K_LEV=16, REV=3, WIN=512, BAND=3, MON_BIT_E=30, MON_BIT_O=31),
                   ["channel_converges", "lane_stuck_error_sign_pins_dlev_first"]),
    # crestrx_moncheck: WIN 16 and MAX 5 (not 256 and 64: a window of 16 word cycles);
    # MON_BIT_E 6 and MON_BIT_O 17, not the defaults, so that a bit place of the wrong parity or
    # taken from the defaults shows
    "moncheck": ("crestrx_moncheck", "moncheck_tb", dict(WIN=16, MAX=5, MON_BIT_E=6, MON_BIT_O=17),
                 None),
    # crestrx_seq: SETTLE 3 and the time-outs TMO_TRIM 40, TMO_CTLE 50, TMO_LMS 60, TMO_AZ 30
    # (not 8, 1024, 1024, 8192, 512): every phase a few tens of cycles, each time-out its own
    # number so that one taken for another shows
    "seq": ("crestrx_seq", "seq_tb", dict(SETTLE=3, TMO_TRIM=40, TMO_CTLE=50, TMO_LMS=60, TMO_AZ=30),
            None),
    # crestrx_regs has no parameters
    "regs": ("crestrx_regs", "regs_tb", {}, None),
}

# sslms: the channel cases run on "votes" and "edge"; the vote cases need "votes"' places
SSLMS_CHANNEL = ["channel_converges", "channel_negative_h1_moves_tap1_down",
                 "channel_h1_beyond_range_pins_tap1", "error_sign_not_following_data_fail_cor"]
SSLMS_ELSEWHERE = {"prev_pair_bits_vote_for_bit_0", "lane_stuck_error_sign_pins_dlev_first"}


def build_cases(build):
    top, tb, params, sel = BUILDS[build]
    every = tb_cases(tb)
    if sel is None:
        return every
    if sel == "votes":
        return [c for c in every if c not in SSLMS_ELSEWHERE]
    if sel == "channel":
        return list(SSLMS_CHANNEL)
    return list(sel)


# a module's case that breaks its header: xfail, with the reason. None now: the five such
# cases found (SS-LMS's window dropping its last cycle's samples and its last step's code,
# fixed in 98ba78a; the CTLE phase counting SETTLE from its start and not from a late write,
# fixed in 99c5de4; then leaving on the write's own cycle, and a restart in a hand-over moving
# spare_pos to 1, fixed in 7f9d500) pass as plain tests.
XFAIL = {}

_CACHE = {}


@pytest.fixture(scope="session")
def unit_results(tmp_path_factory):
    def get(build):
        if build not in _CACHE:
            top, tb, params, _ = BUILDS[build]
            d = tmp_path_factory.mktemp(build)
            _CACHE[build] = (harness.run_module(top, tb, d, params=params,
                                                cases=build_cases(build)), d)
        return _CACHE[build]
    return get


def _params():
    out = []
    for build in BUILDS:
        for case in build_cases(build):
            marks = ([pytest.mark.xfail(strict=False, reason=XFAIL[(build, case)])]
                     if (build, case) in XFAIL else [])
            out.append(pytest.param(build, case, id=f"{build}-{case}", marks=marks))
    return out


@pytest.mark.parametrize("build,case", _params())
def test_logic_unit(unit_results, build, case):
    results, d = unit_results(build)
    assert case in results, f"{case}: no result (the simulation died? see {d})"
    ok, msg = results[case]
    assert ok, f"{build} {case}: {msg}"


def test_logic_unit_cases_all_run():
    """Every cocotb case of tests/units/ runs in some build, and every xfail names one."""
    for tb in {b[1] for b in BUILDS.values()}:
        used = {c for build, b in BUILDS.items() if b[1] == tb for c in build_cases(build)}
        every = set(tb_cases(tb))
        assert every and used == every, (tb, sorted(every - used), sorted(used - every))
    for build, case in XFAIL:
        assert case in build_cases(build), (build, case)
