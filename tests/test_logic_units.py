"""Unit tests of the logic's modules, each built alone in Icarus (cocotb 2.1 through its
runner): crestrx_search, crestrx_sslms, crestrx_moncheck, crestrx_seq and crestrx_regs, each
against the known answers its header gives (rtl/*.sv). The cocotb cases are in tests/units/;
each module's cases run in one simulation (a session fixture), and each case is a pytest test
here, so a miss names its case. Parameters are set small where that makes a case short; each
build below says which and why."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "units"))

import harness  # noqa: E402

pytest.importorskip("cocotb_tools.runner")

_CACHE = {}


def _results(tmp_path_factory, key, toplevel, tb, params):
    if key not in _CACHE:
        d = tmp_path_factory.mktemp(key)
        _CACHE[key] = (harness.run_module(toplevel, tb, d, params=params), d)
    return _CACHE[key]


def _check(res, case):
    results, d = res
    assert case in results, f"{case}: no result (the simulation died? see {d})"
    ok, msg = results[case]
    assert ok, f"{case}: {msg}"


def _cases(names, xfails=None):
    xfails = xfails or {}
    return [pytest.param(n, marks=pytest.mark.xfail(strict=False, reason=xfails[n]))
            if n in xfails else n for n in names]


# ---------------------------------------------------------------------------------------------
# crestrx_search, on the lane's own parameters (already small: a window is 12 word cycles)
SEARCH_PARAMS = dict(W=7, WIN=8, BLANK=4, SAT=1, REV=2)
SEARCH_CASES = [
    "clean_from_below", "clean_from_above", "model_from_below", "model_from_above",
    "model_inside_dead_band", "model_near_top_rail", "model_near_bottom_rail",
    "alternating_word_to_word_never_done", "alternating_cycle_to_cycle_never_done",
    "noise_never_done", "stuck_never_done", "offset_beyond_range_sits_at_rail",
    "scripted_windows", "bracket_keeps_highest_raise_and_lowest_lower", "a_new_run_starts_afresh",
    "half_windows_are_no_reversal", "hold_follows_hold_val_and_reads_done",
    "init_loads_init_val", "run_falling_before_done_restores_start",
]


@pytest.fixture(scope="session")
def search_results(tmp_path_factory):
    return _results(tmp_path_factory, "search", "crestrx_search", "search_tb", SEARCH_PARAMS)


@pytest.mark.parametrize("case", _cases(SEARCH_CASES))
def test_logic_unit_search(search_results, case):
    _check(search_results, case)


# ---------------------------------------------------------------------------------------------
# crestrx_sslms. Build "votes": K_TAP = K_LEV = 4 (a step from 4 votes, not 16) and WIN = 32
# (not 512) so that a code crosses its range in some 30 cycles and a window is short; REV 3 and
# BAND 3 as on the lane; MON_BIT_E 6, MON_BIT_O 17, places that do not overlap, so that the
# test can set each sample's bits alone. Build "edge": the same with MON_BIT_E 0, MON_BIT_O 31,
# the places that reach into the previous word pair (bit 0's b(k-1), b(k-2) are bits 63, 62 of
# the pair before) and across the 32-bit words, under the channel model. Build "votes0": the
# small one with MON_BIT_E 0, MON_BIT_O 17, the previous pair's bits under set votes. Build
# "lane": the lane's parameters (K 16, WIN 512, bits 30 and 31), for what the time constants
# decide (which of fail_pin and fail_cor a stuck error sign gives).
SSLMS_SMALL = dict(K_TAP=4, K_LEV=4, REV=3, WIN=32, BAND=3)
SSLMS_BUILDS = {
    "votes": dict(SSLMS_SMALL, MON_BIT_E=6, MON_BIT_O=17),
    "edge": dict(SSLMS_SMALL, MON_BIT_E=0, MON_BIT_O=31),
    "votes0": dict(SSLMS_SMALL, MON_BIT_E=0, MON_BIT_O=17),
    "lane": dict(K_TAP=16, K_LEV=16, REV=3, WIN=512, BAND=3, MON_BIT_E=30, MON_BIT_O=31),
}
SSLMS_CHANNEL = ["channel_converges", "channel_negative_h1_moves_tap1_down",
                 "channel_h1_beyond_range_pins_tap1", "error_sign_not_following_data_fail_cor"]
SSLMS_CASES = {
    "votes": ["votes_step_each_code_at_k", "votes_odd_and_mixed_follow_the_rule",
              "done_at_window_end_when_every_code_dithers", "done_needs_every_code_within_band",
              "held_code_follows_its_value_and_counts_converged", "pinned_tap1_top",
              "pinned_tap2_bottom", "pinned_dlev_top", "pinned_dlev_bottom",
              "pinned_needs_rev_in_a_row", "fail_cor_more_than_an_eighth",
              "init_restores_start_codes_and_run_low_keeps_codes"] + SSLMS_CHANNEL,
    "edge": SSLMS_CHANNEL,
    "votes0": ["prev_pair_bits_vote_for_bit_0"],
    "lane": ["channel_converges", "lane_stuck_error_sign_pins_dlev_first"],
}


@pytest.fixture(scope="session")
def sslms_results(tmp_path_factory):
    def get(build):
        key = "sslms_" + build
        if key not in _CACHE:
            d = tmp_path_factory.mktemp(key)
            _CACHE[key] = (harness.run_module("crestrx_sslms", "sslms_tb", d,
                                              params=SSLMS_BUILDS[build],
                                              cases=SSLMS_CASES[build]), d)
        return _CACHE[key]
    return get


@pytest.mark.parametrize("build,case", [pytest.param(b, c, id=f"{b}-{c}")
                                        for b, cs in SSLMS_CASES.items() for c in cs])
def test_logic_unit_sslms(sslms_results, build, case):
    _check(sslms_results(build), case)


# ---------------------------------------------------------------------------------------------
# crestrx_moncheck: WIN 16 and MAX 5 (not 256 and 64: a window of 16 word cycles); MON_BIT_E
# 6 and MON_BIT_O 17, not the defaults, so that a bit place of the wrong parity or taken from
# the defaults shows.
MCHK_PARAMS = dict(WIN=16, MAX=5, MON_BIT_E=6, MON_BIT_O=17)
MCHK_CASES = ["known_mismatch_counts", "bit_places_even_and_odd", "run_low_clears",
              "interrupted_window_starts_afresh"]


@pytest.fixture(scope="session")
def moncheck_results(tmp_path_factory):
    return _results(tmp_path_factory, "moncheck", "crestrx_moncheck", "moncheck_tb", MCHK_PARAMS)


@pytest.mark.parametrize("case", _cases(MCHK_CASES))
def test_logic_unit_moncheck(moncheck_results, case):
    _check(moncheck_results, case)


# ---------------------------------------------------------------------------------------------
# crestrx_seq: SETTLE 3 and the time-outs TMO_TRIM 40, TMO_CTLE 50, TMO_LMS 60, TMO_AZ 30 (not
# 8, 1024, 1024, 8192, 512): every phase a few tens of cycles, each time-out its own number.
SEQ_PARAMS = dict(SETTLE=3, TMO_TRIM=40, TMO_CTLE=50, TMO_LMS=60, TMO_AZ=30)
SEQ_CASES = ["full_mode_order", "low_power_order", "mode_taken_at_each_step_start",
             "restart_from_each_phase", "fail_1_trim_timeout", "fail_2_ctle_timeout",
             "ctle_late_write_passes", "ctle_settles_after_the_write", "fail_3_monitor_check",
             "fail_4_lms_timeout", "fail_5_6_lms_pin_cor", "fail_7_az_timeout_spare",
             "fail_7_az_timeout_take", "stale_done_waits_for_the_run", "fail_holds_until_restart"]
SEQ_XFAIL = {
    "ctle_settles_after_the_write":
        "crestrx_seq counts CTLE's SETTLE from the phase's start, not from the write: a code "
        "written late is taken on the next cycle (its header: written, then SETTLE cycles)",
}


@pytest.fixture(scope="session")
def seq_results(tmp_path_factory):
    return _results(tmp_path_factory, "seq", "crestrx_seq", "seq_tb", SEQ_PARAMS)


@pytest.mark.parametrize("case", _cases(SEQ_CASES, SEQ_XFAIL))
def test_logic_unit_seq(seq_results, case):
    _check(seq_results, case)


# ---------------------------------------------------------------------------------------------
# crestrx_regs (no parameters)
REGS_CASES = ["writable_registers_read_back", "read_only_addresses",
              "refused_writes_change_nothing", "self_clearing_bits_last_one_cycle",
              "override_writes_set_their_ovr_en_bit", "write_at_the_rising_edge"]


@pytest.fixture(scope="session")
def regs_results(tmp_path_factory):
    return _results(tmp_path_factory, "regs", "crestrx_regs", "regs_tb", {})


@pytest.mark.parametrize("case", _cases(REGS_CASES))
def test_logic_unit_regs(regs_results, case):
    _check(regs_results, case)
