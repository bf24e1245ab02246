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


def test_split_dac_is_linear_without_mismatch():
    from kcmodel.mismatch import Arrays, dnl, levels, draw
    import numpy as np

    class Still:
        def standard_normal(self):
            return 0.0

    arrays = Arrays(msb_side_um=11.0)
    positive = levels(draw(arrays, Still()))
    negative = levels(draw(arrays, Still()))
    assert np.abs(dnl(positive - negative[::-1])).max() < 0.05


def test_split_dac_shows_a_short_bridge_at_every_carry():
    from kcmodel.mismatch import Arrays, dnl, levels, draw
    import numpy as np

    class Still:
        def standard_normal(self):
            return 0.0

    good = Arrays(msb_side_um=11.0)
    short = Arrays(msb_side_um=11.0, bridge=good.bridge * 0.9)
    difference = levels(draw(short, Still())) - levels(draw(short, Still()))[::-1]
    errors = dnl(difference)
    # errors holds codes 1 to 1022, and code 32 k - 1 is the one that ends at a carry
    carries = np.arange(30, 1022, 32)
    assert errors[carries].min() > 2.0
    assert np.abs(np.delete(errors, carries)).max() < 0.2


def test_mismatch_run_is_repeatable_and_grows_with_smaller_units():
    from kcmodel.mismatch import Arrays, run
    import numpy as np
    large = run(Arrays(msb_side_um=11.0), columns=40, seed=3)
    again = run(Arrays(msb_side_um=11.0), columns=40, seed=3)
    small = run(Arrays(msb_side_um=4.0), columns=40, seed=3)
    assert np.array_equal(large, again)
    assert np.median(small) > 1.5 * np.median(large)
