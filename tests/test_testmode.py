import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import testmode  # noqa: E402
from testmode import CODE, FARTHEST_TEST_LSB, LSB, MOST_FRAMES, SearchError, bracket, measure, slope  # noqa: E402

# a level that lies exactly on a frame's level is found 0.1 LSB off, give or take the rounding
WITHIN = 0.1 * LSB * (1 + 1e-6)


class Column:
    """An ideal converter: code CODE from the level normal on, steps of step, and ten 1 decisions from threshold on."""

    def __init__(self, normal, threshold, step=LSB):
        self.normal, self.threshold, self.step = normal, threshold, step
        self.frames = 0

    def outcome(self, level, test):
        if test:
            return 10 if level >= self.threshold else 0
        return CODE + math.floor((level - self.normal) / self.step)

    def frame(self, level, test):
        self.frames += 1
        return self.outcome(level, test)


def test_bracket_both_orders():
    above = lambda code: code >= 341  # noqa: E731
    assert bracket([0.1, 0.3, 0.2], [340, 342, 341], above) == (0.1, 0.2)
    assert bracket([0.3, 0.1, 0.2], [342, 340, 341], above) == (0.1, 0.2)
    assert bracket([0.1, 0.2], [339, 340], above) == (0.2, None)
    assert bracket([0.1, 0.2], [341, 345], above) == (None, 0.1)


def test_bracket_refuses_non_monotonic():
    with pytest.raises(SearchError):
        bracket([0.1, 0.2, 0.3], [341, 340, 342], lambda code: code >= 341)


def test_slope_is_nominal_until_the_codes_spread():
    assert slope({0.1: 300}) == pytest.approx(1 / LSB)
    assert slope({0.1: 300, 0.1 + 2 * LSB: 302}) == pytest.approx(1 / LSB)
    assert slope({0.2: 400, 0.1: 300, 0.15: 351}) == pytest.approx(1000)


@pytest.mark.parametrize("transition_lsb, step_lsb", [(341, 1.0), (336.3, 1.05), (300, 1.1), (355.6, 0.95)])
def test_measure_finds_both_levels(transition_lsb, step_lsb):
    column = Column(transition_lsb * LSB, (transition_lsb + 0.07) * LSB, step_lsb * LSB)
    normal, threshold = measure(column.frame)
    assert abs(normal - column.normal) <= WITHIN
    assert abs(threshold - column.threshold) <= WITHIN
    assert column.frames <= 9


def test_measure_finds_a_distant_test_threshold():
    column = Column(0.16, 0.16 + 0.9 * LSB)
    normal, threshold = measure(column.frame)
    assert abs(threshold - column.threshold) <= WITHIN
    assert abs(threshold - normal) / LSB == pytest.approx(0.9, abs=0.2)


def test_measure_refuses_non_monotonic_codes():
    column = Column(0.16, 0.16)
    ideal = column.outcome
    broken = lambda level: 0.16 + 0.1 * LSB < level < 0.16 + 2 * LSB  # noqa: E731
    column.outcome = lambda level, test: 300 if not test and broken(level) else ideal(level, test)
    with pytest.raises(SearchError):
        measure(column.frame)


def test_measure_refuses_non_monotonic_counts():
    column = Column(0.16, 0.16 + 0.3 * LSB)
    ideal = column.outcome
    column.outcome = lambda level, test: 10 - ideal(level, test) if test else ideal(level, test)
    with pytest.raises(SearchError):
        measure(column.frame)


def test_measure_gives_up_on_a_missing_test_threshold():
    column = Column(0.16, 0.16)
    column.outcome = lambda level, test: 0 if test else CODE + math.floor((level - 0.16) / LSB)
    with pytest.raises(SearchError, match=f"within {FARTHEST_TEST_LSB} LSB"):
        measure(column.frame)
    assert column.frames <= 16


def test_measure_gives_up_by_count():
    column = Column(0.16, 0.16)
    column.outcome = lambda level, test: 10 if test else CODE + (level > 0.16) * 3 - 2 + (level > 0.16 + 0.3 * LSB)
    with pytest.raises(SearchError):
        measure(column.frame)
    assert column.frames <= MOST_FRAMES


def test_frame_count_bound():
    counts = []
    for step in (0.9 * LSB, 0.95 * LSB, LSB, 1.08 * LSB):
        for place in (300.0, 336.3, 341.0, 352.7):
            for phase in (0.0, 0.3, 0.55, 0.8):
                for offset in (-0.2, -0.1, 0.0, 0.01, 0.1, 0.2):
                    transition = (place + phase) * LSB
                    column = Column(transition, transition + offset * LSB, step)
                    normal, threshold = measure(column.frame)
                    assert abs(normal - column.normal) <= WITHIN
                    assert abs(threshold - column.threshold) <= WITHIN
                    counts.append(column.frames)
    assert max(counts) <= 12
    assert sum(counts) / len(counts) <= 8


def test_frames_need_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(testmode.BenchDataError):
        testmode.Frames(tmp_path)
