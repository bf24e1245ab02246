import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from comparator_noise import band_rms, integrated_rms, measured_integration, noise_spectrum  # noqa: E402
from frames import BenchDataError  # noqa: E402

BOLTZMANN = 1.380649e-23
WHITE = (20e-9) ** 2
FREQUENCY = np.geomspace(1.0, 100e9, 221)
TIME = 1e-9


def test_white_density_over_integration_time():
    white = np.full_like(FREQUENCY, WHITE)
    assert integrated_rms(FREQUENCY, white, TIME) ** 2 == pytest.approx(WHITE / (2 * TIME), rel=0.01)


def test_twice_the_time_is_caught():
    white = np.full_like(FREQUENCY, WHITE)
    doubled = integrated_rms(FREQUENCY, white, 2 * TIME) ** 2
    assert doubled == pytest.approx(WHITE / (4 * TIME), rel=0.01)
    assert doubled != pytest.approx(WHITE / (2 * TIME), rel=0.01)


@pytest.mark.parametrize("time", [0.4e-9, 3e-9])
def test_flicker_against_fine_sum(time):
    corner = 1e6
    density = WHITE * (1 + corner / FREQUENCY)
    fine = np.geomspace(FREQUENCY[0], FREQUENCY[-1], 2_000_001)
    weighted = WHITE * (1 + corner / fine) * np.sinc(fine * time) ** 2
    expected = np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(fine))
    assert integrated_rms(FREQUENCY, density, time) ** 2 == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize(
    "frequency, density, time",
    [
        (np.array([]), np.array([]), TIME),
        (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, WHITE), TIME),
        (FREQUENCY, np.full_like(FREQUENCY, -WHITE), TIME),
        (FREQUENCY, np.full_like(FREQUENCY, WHITE), 0.0),
        (FREQUENCY[::-1], np.full_like(FREQUENCY, WHITE), TIME),
        (FREQUENCY, np.full(10, WHITE), TIME),
    ],
    ids=["empty", "nan", "negative", "no time", "falling frequency", "lengths differ"],
)
def test_bad_spectrum_raises(frequency, density, time):
    with pytest.raises(ValueError):
        integrated_rms(frequency, density, time)


def test_rc_gives_kt_over_c(tmp_path):
    # klu stands in for the sign-off header, which puts it on every deck
    circuit = """.options klu
Vsource in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p"""
    frequency, _, output, log = noise_spectrum(tmp_path, "rc", circuit, "v(out)", "vsource")
    assert "SPARSE" in log
    kelvin = 300.15
    assert band_rms(frequency, output) == pytest.approx(math.sqrt(BOLTZMANN * kelvin / 1e-12), rel=0.01)


def test_ngspice_failure_raises(tmp_path):
    circuit = """Vsource in 0 dc 0 ac 1
R1 in out 1k
Xmissing out 0 no_such_cell"""
    with pytest.raises(BenchDataError):
        noise_spectrum(tmp_path, "broken", circuit, "v(out)", "vsource")


def evaluations(trip_reached=True, decided=True):
    """Three evaluations whose first-stage nodes rise at 1 V/ns from 1 ns after each clock edge."""
    time = np.arange(0, 190e-9, 10e-12)
    clock = np.zeros_like(time)
    common = np.zeros_like(time)
    undecided = np.full_like(time, 1.8)
    for rise in (20.7e-9, 83.2e-9, 145.7e-9):
        high = (time >= rise) & (time < rise + 31e-9)
        clock[high] = 1.8
        common[high] = np.clip((time[high] - rise - 1e-9) * 1e9, 0, 0.9 if trip_reached else 0.5)
        if decided:
            undecided[(time >= rise + 2e-9) & high] = 0
    return {"time": time, "clk": clock, "xdut.first_x": common, "xdut.first_y": common, "xdut.undecided": undecided}


def test_integration_time_from_the_ramp():
    ramp, clock_to_trip = measured_integration(evaluations(), 0.6, 0.9, 0.9)
    assert ramp == pytest.approx(0.6e-9, rel=0.01)
    assert clock_to_trip == pytest.approx(1.6e-9, rel=0.01)


@pytest.mark.parametrize("trip_reached, decided", [(False, True), (True, False)], ids=["trip not reached", "undecided"])
def test_undecided_evaluation_raises(trip_reached, decided):
    with pytest.raises(BenchDataError):
        measured_integration(evaluations(trip_reached, decided), 0.6, 0.9, 0.9)
