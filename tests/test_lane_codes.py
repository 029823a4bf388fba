"""The lane bench's code sources: two's complement, LSB first, 0 or vdd through 1 kohm."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lane"))
import lane  # noqa: E402


def test_twos_complement_lsb_first():
    assert lane.bits_of(26, 6) == [0, 1, 0, 1, 1, 0]
    assert lane.bits_of(-5 & 63, 6) == [1, 1, 0, 1, 1, 1]
    assert lane.bits_of(1, 6) != lane.bits_of(32, 6)      # a swapped bit order is seen


def test_sources_follow_the_code():
    lines = lane.code_sources("tap2_", -5, 6)
    assert lines[0] == "r_tap2_0 vdd_b tap2_0 1k"
    assert lines[2] == "r_tap2_2 0 tap2_2 1k"
    assert len(lines) == 6 and all(l.endswith(" 1k") for l in lines)


def test_one_prbs_period_of_lags_finds_the_physical_alignment():
    import measure
    sent = lane.tx.prbs7(380, lane.SEED)
    rx = [0] * 90 + sent[:326]                 # the lane's latency: 90 bits
    rx[400] ^= 1                               # one late error, so a later period is not "better"
    rx[401] ^= 1
    a = measure.align(rx, sent, 128, skip_words=3, lags=lane.LAGS)
    assert a.lag == -90 and a.errors == 2 and a.ties == 1
    assert a.compared == 416 - 96              # every bit after the skipped words
    assert len(lane.LAGS) == 127


def test_ctle_code_unsigned_lsb_first():
    lines = lane.code_sources("ctle", 10, 4)
    assert [l.split()[1] for l in lines] == ["0", "vdd_b", "0", "vdd_b"]    # 10 = 0b1010
    assert [l.split()[2] for l in lines] == ["ctle0", "ctle1", "ctle2", "ctle3"]
    assert [l.split()[1] for l in lane.code_sources("ctle", 1, 4)] == ["vdd_b", "0", "0", "0"]
