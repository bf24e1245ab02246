import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from kcmodel.charge import Network, Phase, run  # noqa: E402
from kcmodel.stack import Dac, Sampler, dac_level, pivot_code, sampled_pair, signal_gain  # noqa: E402

PICO = 1e-12


def test_charge_sharing_known_answer():
    net = Network()
    net.add("a", "0", 1 * PICO)
    net.add("b", "0", 3 * PICO)
    charged = Phase({"a": 1.0, "b": 0.0})
    shared = Phase({}, [("a", "b")])
    assert run(net, [charged, shared])[-1]["a"] == pytest.approx(0.25)


def test_series_stack_doubles():
    net = Network()
    net.add("top", "mid", 1 * PICO)
    net.add("mid", "0", 1 * PICO)
    net.add("top", "0", 1e-18)
    charge_both = Phase({"top": 0.3, "mid": 0.0}, [])
    upper = Phase({"mid": 0.3}, [])
    result = run(net, [charge_both, Phase({"top": 0.3, "mid": 0.0}), upper])
    assert result[-1]["top"] == pytest.approx(0.6, rel=1e-6)


def test_two_sources_shorted_fail():
    net = Network()
    net.add("a", "0", 1 * PICO)
    net.add("b", "0", 1 * PICO)
    with pytest.raises(ValueError):
        run(net, [Phase({"a": 1.0, "b": 0.0}, [("a", "b")])])


def test_negative_capacitance_fails():
    with pytest.raises(ValueError):
        Network().add("a", "0", -1e-15)


@pytest.mark.parametrize("gain, factor", [("-6", 0.5), ("0", 1.0), ("+6", 2.0)])
def test_ideal_stack_gives_two_g_delta(gain, factor):
    ideal = Sampler()
    _, (vpp, vnn) = sampled_pair(ideal, gain, 0.2, vrst=1.4)
    assert vpp - vnn == pytest.approx(2 * factor * 0.2 - 0.5, abs=1e-5)
    assert vpp == pytest.approx(factor * 0.2, abs=1e-5)


def test_output_load_lowers_plus6_more_than_0db():
    loaded = Sampler(t2=20e-15, cl=20e-15)
    assert signal_gain(loaded, "+6") < signal_gain(loaded, "0") < signal_gain(loaded, "-6") < 1.0


def test_ideal_dac_codes():
    ideal = Dac(unit=20e-15)
    assert dac_level(ideal, 512, 512) == pytest.approx(0.25, abs=1e-9)
    assert dac_level(ideal, 0, 512) == pytest.approx(0.0, abs=1e-9)
    assert dac_level(ideal, 1, 512) - dac_level(ideal, 0, 512) == pytest.approx(0.5 / 1024, rel=1e-6)
    assert dac_level(ideal, 0, 512, "n") == pytest.approx(0.5, abs=1e-9)


def test_pivot_code_moves_with_load():
    ideal = Dac(unit=20e-15)
    assert pivot_code(ideal) == 512
    loaded = replace(ideal, top_load=64e-15)
    code = pivot_code(loaded)
    assert 560 <= code <= 564
    assert abs(dac_level(loaded, 0, code)) < 0.5 / 1024
