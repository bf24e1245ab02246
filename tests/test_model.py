import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from kcmodel.charge import Network, Phase, step  # noqa: E402
from kcmodel.converter import CODES, RESET_CODES, Converter, Dac  # noqa: E402
from kcmodel.frame import FRAME_HALVES, controls, settling  # noqa: E402

PICO = 1e-12
FEMTO = 1e-15


def ideal_dac():
    return {"msb_unit": 100 * FEMTO, "lsb_unit": 100 * FEMTO * 32 / 32, "bridge_device": 100 * FEMTO * 32 / 31,
            "bridge_wiring": 0.0, "top_load": 0.0, "low_load": 0.0, "match_a": 1e-21, "match_b": 1e-21}


class LinearStack:
    """VPP - VNN = slope DeltaV - offset in both states, split evenly between the sides."""

    def __init__(self, slope, offset):
        self.slope, self.offset = slope, offset

    def pairs(self, gain, levels):
        difference = self.slope * (levels.vrst - levels.vsig) - self.offset
        pair = (difference / 2, -difference / 2)
        return pair, pair


def test_switch_sequence_follows_the_control_table():
    assert [half for half in FRAME_HALVES if controls(half, "0")["mid"]] == [31] + list(range(11, 31))
    assert [half for half in FRAME_HALVES if controls(half, "-6")["join"]] == list(range(8, 31))
    assert not any(controls(half, "-6")["mid"] for half in range(31))
    assert [half for half in FRAME_HALVES if controls(half, "+6")["six"]] == list(range(11, 31))
    assert controls(31, "+6")["base1i"] and not controls(12, "+6")["base1i"]
    assert [half for half in FRAME_HALVES if controls(half, "0")["phis"]] == [4, 5, 6]


def test_settling_factor_known_answer_and_time_constant():
    # four plates of 1 pF behind 1 kohm each share one 1 kohm source: tau = 5 ns
    assert settling(10, 1000, 1000, PICO) == pytest.approx(math.exp(-2))
    assert settling(10, 1000, 1000, 2 * PICO) == pytest.approx(math.exp(-1))


def test_vanishing_channel_returns_its_charge_and_a_new_one_starts_empty():
    net = Network()
    net.add("a", "0", 1 * PICO)
    start = {"0": 0.0, "a": 0.5}
    channel = Network(list(net.capacitors))
    channel.add("a", "gate", 0.1 * PICO)
    volts = dict(start, gate=0.5)
    formed = step(channel, volts, Phase({"gate": 1.6}), before=net)
    # the channel forms empty: 1 pF at 0.5 V and 0.1 pF from 1.6 V share the charge
    assert formed["a"] == pytest.approx((1 * 0.5 + 0.1 * 1.6) / 1.1)
    opened = step(net, formed, Phase({}), before=channel)
    # opened alone the channel leaves its whole charge on its terminal
    assert opened["a"] == pytest.approx((1 * formed["a"] + 0.1 * (formed["a"] - 1.6)) / 1.0)


def test_ideal_dac_steps_two_vref_over_1024_a_code_from_the_reset_code():
    dac = Dac(ideal_dac(), 0.0)
    codes = np.array([0, RESET_CODES["-6"], 1023])
    difference = dac.difference("-6", codes)
    step = 2 * 0.5 / 1024
    assert difference[1] == pytest.approx(0.0, abs=1e-12)
    assert difference[0] == pytest.approx(-RESET_CODES["-6"] * step, rel=1e-6)
    assert difference[2] == pytest.approx((1023 - RESET_CODES["-6"]) * step, rel=1e-6)
    # p and n move in opposite directions
    assert dac.top("p", "-6", [1023])[0] > 0.25 > dac.top("n", "-6", [1023])[0]


def test_converter_codes_an_ideal_column_and_forces_over_range():
    step = 2 * 0.5 / 1024
    # an ideal stack whose DeltaV = 0 sits 20.5 codes above code 0 after the -6 dB reset
    stack = LinearStack(2 * 0.5, (RESET_CODES["-6"] - 20.5) * step)
    converter = Converter(stack, Dac(ideal_dac(), 0.0))
    deltas = np.array([0.0, 0.25, 0.5, 0.9])
    codes = converter.codes("-6", deltas)
    expected = np.floor(20.5 + deltas * 1024).astype(int)
    assert list(codes) == list(np.minimum(expected, CODES - 1))
    # 0 dB: the share state compares with the range threshold, so a large DeltaV is forced to 1023
    forced = Converter(LinearStack(2 * 0.5, 0.0), Dac(ideal_dac(), 0.0)).codes("0", np.array([0.45]))
    assert forced[0] == CODES - 1


def test_offset_moves_codes_down_and_its_sign_matters():
    step = 2 * 0.5 / 1024
    stack = LinearStack(2 * 0.5, (RESET_CODES["-6"] - 20.5) * step)
    converter = Converter(stack, Dac(ideal_dac(), 0.0))
    plain = converter.codes("-6", np.array([0.1]))[0]
    converter.threshold = 5 * step
    assert converter.codes("-6", np.array([0.1]))[0] == plain - 5
    converter.threshold = -5 * step
    assert converter.codes("-6", np.array([0.1]))[0] == plain + 5


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


DECK = """block test deck
r1 a 0 1k
v1 a 0 1
.control
op
echo "current = $&i(v1)"
echo "label = text"
{extra}
.endc
.end
"""


def test_block_run_reads_its_figures(signoff_env):
    import model
    figures = model.block("known", DECK.format(extra=""), ["current"])
    assert figures["current"] == pytest.approx(-1e-3)


def test_block_run_fails_on_a_missing_or_nan_figure(signoff_env):
    import model
    from frames import BenchDataError
    with pytest.raises(BenchDataError):
        model.block("missing", DECK.format(extra=""), ["current", "voltage"])
    with pytest.raises(BenchDataError):
        model.block("nan", DECK.format(extra='echo "voltage = nan"'), ["voltage"])


def test_block_run_fails_when_ngspice_fails(signoff_env):
    import model
    from frames import BenchDataError
    with pytest.raises(BenchDataError):
        model.block("broken", "broken deck\nr1 a 0\n.control\nop\n.endc\n.end\n", ["current"])


SAMPLER = """.subckt kc_sampler S1I S2I S1II S2II B1I B1II T2II OUT BASE VDDA VSSA
X0 S1I B1I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X1 OUT S2I sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X2 S1II B1II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X3 T2II S2II sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C0 S1I VSSA 20f
C1 OUT VSSA 20f
C2 B1I VSSA 20f
C3 S2I VSSA 20f
C4 S1II VSSA 20f
C5 B1II VSSA 20f
C6 S2II VSSA 20f
C7 T2II VSSA 20f
.ends
"""


def test_sampler_network_adds_device_capacitance_and_refuses_less_than_extraction():
    from kcmodel import column
    mim = 2e-15 * (15.66 + 0.15) ** 2
    plates = ("s1i", "s2i", "s1ii", "s2ii", "b1i", "b1ii", "t2ii", "out")
    blocks = {f"plate_{name}_p": mim + 25e-15 for name in plates}
    _, _, added = column.sampler_network(SAMPLER, blocks, 1.0)
    assert added["t2i"] == pytest.approx(5e-15, rel=1e-6)
    assert set(added) == {"s1i", "s2i", "s1ii", "s2ii", "b1i", "b1ii", "t2ii", "t2i"}
    blocks["plate_b1ii_p"] = mim
    with pytest.raises(ValueError):
        column.sampler_network(SAMPLER, blocks, 1.0)


def test_block_environment_is_required(monkeypatch, tmp_path):
    import model
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError):
        model.block("noheader", DECK.format(extra=""), ["current"])
    assert os.environ.get("SIGNOFF_HEADER") is None


def test_block_run_averages_repeated_figures_and_refuses_other_repeats(signoff_env):
    import model
    from frames import BenchDataError
    twice = DECK.format(extra='echo "level = 1"\necho "level = 2"')
    assert model.block("mean", twice, ["level"], repeated=["level"])["level"] == pytest.approx(1.5)
    with pytest.raises(BenchDataError):
        model.block("twice", twice, ["level"])


def test_sar_codes_read_from_the_localparams():
    from kcmodel.converter import sar_codes
    text = """
  localparam logic [9:0] RESET_MINUS6  = 10'd500;
  localparam logic [9:0] RESET_0DB     = 10'd480;
  localparam logic [9:0] RESET_PLUS6   = 10'd360;
  localparam logic [9:0] THRESHOLD_0DB = RESET_0DB + 10'd384;
  localparam logic [9:0] THRESHOLD_6DB = RESET_PLUS6 + 10'd282;
"""
    resets, thresholds = sar_codes(text)
    assert resets == {"-6": 500, "0": 480, "+6": 360}
    assert thresholds == {"0": 864, "+6": 642}
    with pytest.raises(ValueError):
        sar_codes(text.replace("RESET_PLUS6   = 10'd360", "RESET_PLUS6   = 10'h168"))
    with pytest.raises(ValueError):
        sar_codes(text.replace("RESET_MINUS6", "RESET_LOW"))
