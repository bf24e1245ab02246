import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import testmode  # noqa: E402
from testmode import AT_ONCE, CODE, LSB, MOST_ROUNDS, SearchError, bracket, line, measure, search  # noqa: E402


class Column:
    """An ideal converter: code CODE from the level normal on, steps of step, and ten 1 decisions from threshold on."""

    def __init__(self, normal, threshold, step=LSB):
        self.normal, self.threshold, self.step = normal, threshold, step
        self.rounds = []

    def outcome(self, level, test):
        if test:
            return 10 if level >= self.threshold else 0
        return CODE + math.floor((level - self.normal) / self.step)

    def round(self, jobs):
        assert 0 < len(jobs) <= AT_ONCE
        self.rounds.append(len(jobs))
        return [self.outcome(level, test) for level, test in jobs]

    @property
    def frames(self):
        return sum(self.rounds)


def coarse(column):
    levels = [column.normal - 40 * LSB, column.normal + 40 * LSB]
    return dict(zip(levels, column.round([(level, 0) for level in levels])))


def test_bracket_both_orders():
    above = lambda code: code >= 341  # noqa: E731
    assert bracket([0.1, 0.3, 0.2], [340, 342, 341], above) == (0.1, 0.2)
    assert bracket([0.3, 0.1, 0.2], [342, 340, 341], above) == (0.1, 0.2)
    assert bracket([0.1, 0.2], [339, 340], above) == (0.2, None)
    assert bracket([0.1, 0.2], [341, 345], above) == (None, 0.1)


def test_bracket_refuses_non_monotonic():
    with pytest.raises(SearchError):
        bracket([0.1, 0.2, 0.3], [341, 340, 342], lambda code: code >= 341)


def test_line_known_answer():
    estimate, slope = line([0.2, 0.1], [400, 300])
    assert slope == pytest.approx(1000)
    assert estimate == pytest.approx(0.1405)
    with pytest.raises(SearchError):
        line([0.1, 0.2], [320, 320])


@pytest.mark.parametrize("miss", [0.0, 0.2, -0.3])
def test_search_transition_inside_first_guess(miss):
    column = Column(0.16, 0.16 + 0.1 * LSB)
    known = coarse(column)
    normal, threshold = search(column.round, 0.16 + miss * LSB, 1 / LSB, known)
    assert abs(normal - column.normal) <= 0.1 * LSB
    assert abs(threshold - column.threshold) <= 0.1 * LSB
    assert column.rounds[1] == AT_ONCE
    assert column.frames <= 11


@pytest.mark.parametrize("miss", [0.8, -1.5, 4.0, -12.0])
def test_search_transition_outside_first_guess(miss):
    column = Column(0.16, 0.16 - 0.15 * LSB, step=1.04 * LSB)
    known = coarse(column)
    normal, threshold = search(column.round, 0.16 + miss * LSB, 1 / column.step, known)
    assert abs(normal - column.normal) <= 0.1 * LSB
    assert abs(threshold - column.threshold) <= 0.1 * LSB
    assert len(column.rounds) <= 1 + MOST_ROUNDS


def test_search_finds_a_distant_test_threshold():
    column = Column(0.16, 0.16 + 0.9 * LSB)
    normal, threshold = measure(column.round)
    assert abs(threshold - column.threshold) <= 0.1 * LSB
    assert abs(threshold - normal) / LSB == pytest.approx(0.9, abs=0.2)


def test_search_refuses_non_monotonic_codes():
    column = Column(0.16, 0.16)
    ideal = column.outcome
    broken = lambda level: 0.16 + 0.1 * LSB < level < 0.16 + 2 * LSB  # noqa: E731
    column.outcome = lambda level, test: 300 if not test and broken(level) else ideal(level, test)
    with pytest.raises(SearchError, match="monotonic"):
        search(column.round, 0.16, 1 / LSB, coarse(column))


def test_search_refuses_non_monotonic_counts():
    column = Column(0.16, 0.16)
    ideal = column.outcome
    column.outcome = lambda level, test: 10 - ideal(level, test) if test else ideal(level, test)
    with pytest.raises(SearchError, match="monotonic"):
        search(column.round, 0.16, 1 / LSB, coarse(column))


def test_search_gives_up_by_count():
    column = Column(0.16, 0.16)
    column.outcome = lambda level, test: 0 if test else CODE + math.floor((level - 0.16) / LSB)
    with pytest.raises(SearchError, match="rounds"):
        measure(column.round)
    assert len(column.rounds) == 1 + MOST_ROUNDS


def test_frame_count_bound():
    worst = (0, 0)
    for step in (0.95 * LSB, LSB, 1.08 * LSB):
        for phase in (0.0, 0.3, 0.55, 0.8):
            for miss in (-1.2, -0.7, -0.35, 0.0, 0.35, 0.7, 1.2):
                for offset in (-0.2, -0.1, 0.0, 0.1, 0.2):
                    transition = 0.16 + phase * LSB
                    column = Column(transition, transition + offset * LSB, step)
                    known = coarse(column)
                    normal, threshold = search(column.round, transition + miss * LSB, 1 / step, known)
                    assert abs(normal - column.normal) <= 0.1 * LSB
                    assert abs(threshold - column.threshold) <= 0.1 * LSB
                    worst = max(worst, (column.frames, len(column.rounds)))
    assert worst[0] <= 11
    assert worst[1] <= 4


def test_measure_on_an_ideal_converter():
    column = Column(0.1712, 0.1712 + 0.07 * LSB, step=1.02 * LSB)
    normal, threshold = measure(column.round)
    assert abs(normal - column.normal) <= 0.1 * LSB
    assert abs(threshold - column.threshold) <= 0.1 * LSB
    assert column.rounds[0] == 2
    assert column.frames <= 11


def test_frames_need_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(testmode.BenchDataError):
        testmode.Frames(tmp_path)
