"""Input-referred noise of kc_comparator over its first stage's integration time, an estimate.

Run by signoff as a command bench at one corner, or called by the model bench with its own folder.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from frames import BenchDataError, read_table  # noqa: E402
from runs import block_includes, run_deck  # noqa: E402

# noise slower than 1 Hz is left to the offset, as a drift
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 100e9
NOISE_POINTS_A_DECADE = 20
REPORTED_HZ = {"1khz": 1e3, "1mhz": 1e6, "100mhz": 100e6, "1ghz": 1e9}
WHITE_HZ = 100e6
INPUT_LEVEL = 0.25
INPUT_STEP = 0.1e-3
START_FRACTION = 0.1
MEASURED_EDGES = (2, 3)

SETTINGS = """\
set num_threads=1
set wr_singlescale
set wr_vecnames"""


def printed(log, name):
    """The value of a 'name = number' line of an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise BenchDataError(f"the log prints no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchDataError(f"{name} reads {found[-1]}")
    return value


def noise_spectrum(folder, name, circuit, output, source, checks=""):
    """Frequency, input- and output-referred densities (V^2/Hz) and the log of a .noise run on circuit.

    checks holds control lines run after the operating point and before the noise analysis.
    """
    # the sign-off header puts klu on every deck and .noise refuses to run under klu,
    # so sparse is set after the header
    text = f"""{name}
{circuit}
.options sparse

.control
{SETTINGS}
op
{checks}
noise {output} {source} dec {NOISE_POINTS_A_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise1
wrdata {name}.txt inoise_spectrum onoise_spectrum
.endc
.end
"""
    log = run_deck(folder, name, text)
    table = read_table(Path(folder) / f"{name}.txt")
    if "frequency" not in table or "inoise_spectrum" not in table:
        raise BenchDataError(f"{name}.txt holds no noise spectrum")
    return table["frequency"], table["inoise_spectrum"] ** 2, table["onoise_spectrum"] ** 2, log


def spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be two vectors of one length")
    if len(frequency) < 2:
        raise ValueError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ValueError("a noise density must be positive")
    return frequency, density


def dense(frequency, density, points):
    """The density on a finer grid, interpolated on log-log axes so that 1/f stays exact."""
    grid = np.union1d(np.geomspace(frequency[0], frequency[-1], 2000), points)
    grid = grid[(grid >= frequency[0]) & (grid <= frequency[-1])]
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def band_rms(frequency, density):
    """rms of a one-sided density (V^2/Hz) over the spectrum's own band."""
    frequency, density = spectrum(frequency, density)
    grid, values = dense(frequency, density, [])
    return math.sqrt(np.trapezoid(values, grid))


def integrated_rms(frequency, density, time):
    """rms of a one-sided density (V^2/Hz) integrated over time and dumped.

    sigma^2 = integral of S(f) sinc^2(pi f T) df, which is S/(2T) for a white S.
    """
    frequency, density = spectrum(frequency, density)
    if not (math.isfinite(time) and time > 0):
        raise ValueError(f"integration time {time} is not positive")

    # 64 points a sinc lobe over the first 64 lobes, beyond which the log grid suffices
    lobes = min(frequency[-1] * time, 64.0)
    linear = np.arange(1, int(lobes * 64) + 1) / (64 * time)
    grid, values = dense(frequency, density, linear)
    return math.sqrt(np.trapezoid(values * np.sinc(grid * time) ** 2, grid))


def density_at(frequency, density, hertz):
    """Interpolated density at one frequency inside the spectrum."""
    if not frequency[0] <= hertz <= frequency[-1]:
        raise BenchDataError(f"{hertz:g} Hz lies outside the noise analysis")
    return float(np.exp(np.interp(math.log(hertz), np.log(frequency), np.log(density))))


def drive(sign):
    """A quarter of the input, negative in the first evaluation, positive in the second, negative in the third."""
    level = sign * INPUT_STEP / 4
    return f"pwl(0 {-level:g} 65n {-level:g} 66n {level:g} 127.5n {level:g} 128.5n {-level:g})"


def transient_deck():
    header, netlist = block_includes()
    return f"""kc_comparator first-stage integration time
{header}
{netlist}
.param period=62.5n stack=0.5p plate=0.65p

* supplies and clock
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vclock clock_source 0 pulse(0 {{vddd}} 20n 1n 1n 30.24n {{period}})
Rclock clock_source clock_in 50
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* inputs on floating capacitors, a quarter of the input on each
Vcommon common 0 {INPUT_LEVEL}
Vpp drive_pp common {drive(1)}
Vdacp drive_dacp common {drive(-1)}
Vdacn drive_dacn common {drive(1)}
Vnn drive_nn common {drive(-1)}
Rpp_drive drive_pp pp_plate 100
Rnn_drive drive_nn nn_plate 100
Rdacp_drive drive_dacp dacp_plate 100
Rdacn_drive drive_dacn dacn_plate 100
Cpp pp_plate vpp {{stack}}
Cnn nn_plate vnn {{stack}}
Cdacp dacp_plate vdacp {{plate}}
Cdacn dacn_plate vdacn {{plate}}
Rpp pp_plate vpp 1g
Rnn nn_plate vnn 1g
Rdacp dacp_plate vdacp 1g
Rdacn dacn_plate vdacn 1g

Xdut vpp vdacp vdacn vnn clk out vdda 0 kc_comparator
Xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1

* copy of a latch foot, for its threshold at this corner
Xfoot foot_drain foot_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vfoot_drain foot_drain 0 {{vdd}}
Vfoot_gate foot_gate 0 {{vdd/2}}

.control
{SETTINGS}
op
let trip = @m.xfoot.msky130_fd_pr__nfet_01v8[vth]
echo "trip = $&trip"
save v(clk) v(xdut.first_x) v(xdut.first_y) v(xdut.undecided)
tran 20p 190n 0 20p
wrdata integration.txt v(clk) v(xdut.first_x) v(xdut.first_y) v(xdut.undecided)
.endc
.end
"""


def crossing(time, wave, level, after, before, rising=True):
    """First time in (after, before) at which wave passes level, or None."""
    inside = (time > after) & (time < before)
    above = wave > level if rising else wave < level
    for index in np.flatnonzero(inside[1:] & above[1:] & ~above[:-1]) + 1:
        share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
        return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def evaluation_edges(time, clock, half):
    rises, falls = [], []
    high = clock > half
    for index in np.flatnonzero(high[1:] != high[:-1]) + 1:
        share = (half - clock[index - 1]) / (clock[index] - clock[index - 1])
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        (rises if high[index] else falls).append(moment)
    return rises, falls


def integration_time(folder):
    """Trip level (V), integration time (s) and clock edge to trip (s) at the sign-off's corner."""
    log = run_deck(folder, "integration", transient_deck())
    trip = printed(log, "trip")
    table = read_table(Path(folder) / "integration.txt")
    clock_half = float(os.environ["SIGNOFF_VDDD"]) / 2
    logic_half = float(os.environ["SIGNOFF_VDD"]) / 2
    return (trip, *measured_integration(table, trip, clock_half, logic_half))


def measured_integration(table, trip, clock_half, logic_half):
    """Integration time and clock edge to trip (s) of the shorter of the measured evaluations.

    The integration time is that of a ramp at the rate seen on the way up, from VSSA to the trip level.
    The tails take about a nanosecond after the clock edge to lift the pairs' sources, and no input
    current flows in that time, so counting it would read the noise low.
    """
    time = table["time"]
    common = (table["xdut.first_x"] + table["xdut.first_y"]) / 2
    rises, falls = evaluation_edges(time, table["clk"], clock_half)

    found = []
    for edge in MEASURED_EDGES:
        if len(rises) < edge:
            raise BenchDataError(f"the clock rose {len(rises)} times, fewer than {edge}")
        start = rises[edge - 1]
        ends = [fall for fall in falls if fall > start]
        if not ends:
            raise BenchDataError(f"clock edge {edge} has no falling edge after it")
        end = ends[0]
        leaving = crossing(time, common, START_FRACTION * trip, start, end)
        tripped = crossing(time, common, trip, start, end)
        if leaving is None or tripped is None:
            raise BenchDataError(f"the first stage did not reach the trip level {trip:.4f} V after clock edge {edge}")
        if crossing(time, table["xdut.undecided"], logic_half, tripped, end, rising=False) is None:
            raise BenchDataError(f"the comparator did not decide after clock edge {edge}")
        found.append(((tripped - leaving) / (1 - START_FRACTION), tripped - start))
    return min(found)


def noise_circuit(trip):
    header, netlist = block_includes()
    return f"""{header}
{netlist}

* supplies, clock held high
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vclock clk 0 {{vddd}}

* differential source, a quarter on each input
Vcommon common 0 {INPUT_LEVEL}
Vinput input 0 dc 0 ac 1
Epp vpp common input 0 0.25
Edacp vdacp common input 0 -0.25
Edacn vdacn common input 0 0.25
Enn vnn common input 0 -0.25

Xdut vpp vdacp vdacn vnn clk out vdda 0 kc_comparator
Xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_1

* first stage held at the trip level
* the inductors carry the tail current to the holding sources at DC and are open at the analysed
* frequencies, so the nodes keep their own capacitance as load and no noise or shunt is added.
* A resistor large enough not to load them could not carry the tail current.
Lhold_x xdut.first_x hold_x 1g
Lhold_y xdut.first_y hold_y 1g
Vhold_x hold_x 0 {trip:.6g}
Vhold_y hold_y 0 {trip:.6g}

* latch held at its precharge level
* the regenerative latch has no operating point with gain, and held high it keeps undecided
* asserted, so the tails stay on
Vlatch_x xdut.latch_x 0 {{vdd}}
Vlatch_y xdut.latch_y 0 {{vdd}}
"""


def input_noise(folder, trip):
    """Frequency and input-referred density (V^2/Hz) of the first stage held at the trip level."""
    checks = "print v(xdut.tail_gate) v(xdut.tail_one) v(xdut.tail_two) v(xdut.undecided)"
    frequency, density, _, log = noise_spectrum(
        folder, "noise", noise_circuit(trip), "v(xdut.first_x, xdut.first_y)", "vinput", checks
    )
    vdd = float(os.environ["SIGNOFF_VDD"])
    if printed(log, "v(xdut.tail_gate)") > 0.1 * vdd or printed(log, "v(xdut.undecided)") < 0.9 * vdd:
        raise BenchDataError("the tails are off at the noise deck's operating point")
    if min(printed(log, "v(xdut.tail_one)"), printed(log, "v(xdut.tail_two)")) < trip:
        raise BenchDataError("a tail sits below the trip level, so its pair carries no current")
    return frequency, density


def comparator_noise(folder):
    """Input-referred noise of kc_comparator at the sign-off's corner; figures in SI units."""
    folder = Path(folder)
    trip, ramp, clock_to_trip = integration_time(folder)
    frequency, density = input_noise(folder, trip)
    white = density_at(frequency, density, WHITE_HZ)
    figures = {
        "noise_rms_v": integrated_rms(frequency, density, ramp),
        "noise_white_rms_v": math.sqrt(white / (2 * ramp)),
        "noise_from_clock_rms_v": integrated_rms(frequency, density, clock_to_trip),
        "integration_time_s": ramp,
        "clock_to_trip_s": clock_to_trip,
        "trip_level_v": trip,
    }
    for name, hertz in REPORTED_HZ.items():
        figures[f"density_{name}_v_rthz"] = math.sqrt(density_at(frequency, density, hertz))
    return figures


def main():
    for name, value in comparator_noise(os.environ["SIGNOFF_DIR"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, ValueError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
