import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from kcmodel.extracted import (ExtractionError, bridge_side, capacitances, dac, dac_steps, gain_errors,  # noqa: E402
                               match_sizes, sampler_network, stacked_gain)
from kcmodel.stack import FEMTO, bridge_for, mim_farads  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"


def sampler_text(parasitic=None):
    lines = [".subckt kc_sampler S1I S2I S1II S2II B1I B1II T2II OUT BASE VDDA VSSA"]
    for half, out in (("I", "OUT"), ("II", "T2II")):
        lines += [f"X1{half} S1{half} B1{half} {MIM} w=31.47 l=31.47", f"X2{half} {out} S2{half} {MIM} w=31.47",
                  f"+ l=31.47"]
    for number, plate in enumerate(("S1I", "B1I", "S2I", "OUT", "S1II", "B1II", "S2II", "T2II")):
        lines.append(f"Cp{number} {plate} VSSA 1e-18")
    if parasitic:
        lines.append(f"Cw0 OUT VSSA {parasitic}")
    lines.append(".ends")
    return "\n".join(lines)


def test_capacitances_reads_wiring_and_devices():
    text = ".subckt top A B\nCw0 A B 1.5e-15\nCw1 B A 2f\nX0 A B " + MIM + " w=4 l=4\nX1 B B " + MIM + " w=4 l=4\n.ends\n"
    table = capacitances(text, "top")
    wiring, devices = table[frozenset(("a", "b"))]
    assert wiring == pytest.approx(3.5e-15)
    assert devices == [pytest.approx(mim_farads(4, 4))]
    with pytest.raises(ExtractionError):
        capacitances(text, "other")
    with pytest.raises(ExtractionError):
        capacitances(".subckt top A B\nCw0 A B lots\n.ends\n", "top")


def test_bridge_side_returns_the_drawn_side_of_the_formula():
    unit, lsb = mim_farads(11, 11), mim_farads(4, 4)
    found = {"msb_unit": unit, "lsb_unit": lsb, "low_load": 5 * FEMTO, "bridge_device": 300 * FEMTO,
             "bridge_wiring": 0.0}
    side = bridge_side(found)
    assert mim_farads(side, side) == pytest.approx(bridge_for(unit, lsb, 5 * FEMTO), rel=1e-9)
    found["bridge_wiring"] = 30 * FEMTO
    assert bridge_side(found) < side


def test_ideal_stack_has_unit_gain_and_a_load_lowers_the_high_gain_most():
    network, driven = sampler_network(sampler_text(), 0.0)
    assert driven == {"vssa"}
    for gain in ("-6", "0", "+6"):
        assert stacked_gain(network, driven, gain) == pytest.approx(1.0, abs=1e-5)
    network, driven = sampler_network(sampler_text("40f"), 0.0)
    losses = [1 - stacked_gain(network, driven, gain) for gain in ("-6", "0", "+6")]
    assert 0 < losses[0] < losses[1] < losses[2]


def test_gain_errors_take_the_dac_step_of_each_gain():
    found = {"msb_unit": 250 * FEMTO, "top_load": 50 * FEMTO, "match_a": 160 * FEMTO, "match_b": 560 * FEMTO}
    steps = dac_steps(found, 0.0)
    assert steps["-6"] > steps["0"] > steps["+6"]
    errors = gain_errors({"-6": 1.0, "0": 1.0, "+6": 1.0}, steps)
    assert errors["-6"] < 0 < errors["+6"]
    errors = gain_errors({"-6": steps["-6"], "0": steps["0"], "+6": steps["+6"]}, steps)
    assert errors == {"-6": pytest.approx(0.0), "+6": pytest.approx(0.0)}


def test_match_sizes_zero_both_gain_errors():
    found = {"msb_unit": 260 * FEMTO, "top_load": 40 * FEMTO, "match_a": 0.0, "match_b": 0.0}
    stack = {"-6": 0.99, "0": 0.956, "+6": 0.822}
    found["match_a"], found["match_b"] = match_sizes(found, stack, 14 * FEMTO)
    assert found["match_a"] > 0 and found["match_b"] > 0
    errors = gain_errors(stack, dac_steps(found, 14 * FEMTO))
    assert errors == {"-6": pytest.approx(0.0, abs=1e-9), "+6": pytest.approx(0.0, abs=1e-9)}


def dac_text(wiring):
    lines = [".subckt kc_dac TOP LOW NA NB FAR"]
    for bit in range(5):
        for unit in range(2 ** bit):
            lines.append(f"Xm{bit}_{unit} TOP P{bit + 5} {MIM} w=11 l=11")
            lines.append(f"Xl{bit}_{unit} LOW P{bit} {MIM} w=4 l=4")
    lines += [f"Xb TOP LOW {MIM} w=12 l=12", f"Xa NA FAR {MIM} w=12 l=12", f"Xc NB FAR {MIM} w=25 l=25",
              f"Cw0 TOP VSSA {wiring}", ".ends"]
    return "\n".join(lines)


def test_dac_corner_scales_devices_and_not_wiring():
    typical, high = dac(dac_text("40f")), dac(dac_text("40f"), 1.115)
    assert high["msb_unit"] == pytest.approx(1.115 * typical["msb_unit"])
    assert high["match_b"] == pytest.approx(1.115 * typical["match_b"])
    assert high["top_load"] == pytest.approx(typical["top_load"]) == pytest.approx(40 * FEMTO)
