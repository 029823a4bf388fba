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
