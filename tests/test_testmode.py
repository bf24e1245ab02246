import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import testmode  # noqa: E402
from testmode import LSB, SearchError, bracket, interpolate, search  # noqa: E402


def converter(transition):
    """Codes of an ideal converter whose code 341 starts at the given DeltaV."""
    return lambda levels: [int((level - transition) / LSB) + 341 if level >= transition else 340 - int((transition - level) / LSB)
                           for level in levels]


def test_bracket_both_orders():
    above = lambda code: code >= 341  # noqa: E731
    assert bracket([0.1, 0.3, 0.2], [340, 342, 341], above) == (0.1, 0.2)
    assert bracket([0.3, 0.1, 0.2], [342, 340, 341], above) == (0.1, 0.2)
    assert bracket([0.1, 0.2], [339, 340], above) == (0.2, None)
    assert bracket([0.1, 0.2], [341, 345], above) == (None, 0.1)


def test_bracket_refuses_non_monotonic():
    with pytest.raises(SearchError):
        bracket([0.1, 0.2, 0.3], [341, 340, 342], lambda code: code >= 341)


def test_search_finds_transition_within_resolution():
    rounds = []

    def run(levels):
        rounds.append(len(levels))
        return converter(0.16)(levels)

    found = search(run, 0.16 + 0.7 * LSB, 1.5 * LSB, lambda code: code >= 341, 0.1 * LSB)
    assert abs(found - 0.16) <= 0.1 * LSB
    assert len(rounds) <= 4


def test_search_moves_when_transition_lies_outside():
    found = search(converter(0.16), 0.16 + 3 * LSB, 1.0 * LSB, lambda code: code >= 341, 0.1 * LSB)
    assert abs(found - 0.16) <= 0.1 * LSB


def test_search_gives_up_by_count():
    with pytest.raises(SearchError):
        search(lambda levels: [0] * len(levels), 0.16, LSB, lambda count: count >= 5, 0.05 * LSB)


def test_interpolate_known_answer():
    assert interpolate([0.1, 0.2], [300, 400], 341) == pytest.approx(0.141)
    with pytest.raises(SearchError):
        interpolate([0.1, 0.2], [300, 320], 341)


def test_frames_need_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(testmode.BenchDataError):
        testmode.Frames(tmp_path)
