"""A keelcolumn column at one corner, from the extracted netlist and the block runs' figures.

Block figures (names as the block decks print them):

| figure | from | used for |
|---|---|---|
| plate_NAME_p | plate capacitance run | every plate's capacitance to all other nets, switches open, comparator in reset on the output, mean over 0.1, 0.5 and 0.9 V |
| mim_unit | plate capacitance run | one sampler unit (15.66 um square), for the MIM capacitance at the corner |
| vth_nfet, vth_lvt, cox_nfet, cox_lvt | plate capacitance run | the channel of each closed switch |
| ground_ohm | plate capacitance run | the grounding switch in series with a tracked plate |
| step_0, step_1, held_p_0, held_p_1, held_n_0, held_n_1 | reset window run | C1 of P and C2 of N held after the RST window, for two pixel steps at its end |
| ron_ohm | bootstrap testbench | the booster switch in series with a tracked plate |
| cl_reset_ff | comparator testbench | the comparator's load on both DAC tops |
| offset_mv | comparator testbench | the comparator's threshold at its input (no mismatch) |
| noise_v | comparator noise run | decision noise at the comparator's input |
"""

import math

import numpy as np

from . import extracted
from .converter import CODES, Converter, Dac
from .frame import Devices, Stack, Tracking, settling
from .linearity import coherent_sine, dnl_inl, sndr_db
from .mismatch import MATCHING_PCT_UM
from .stack import mim_farads

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 2000.0
WINDOW_NS = 3 * 31.25
SAMPLER_UNIT_UM = 15.66
FULL_SCALE = {"-6": 1.0, "0": 0.5, "+6": 0.25}
GAIN = {"-6": 0.5, "0": 1.0, "+6": 2.0}

# the comparator's offset sigma with mismatch (row comparator_offset, 20 samples at tt in the CI run
# of commit 305f19b); the block run at a corner gives only its offset without mismatch
COMPARATOR_OFFSET_SIGMA = 5.46e-3


def sampler_network(text, blocks, mim_scale):
    """Extracted kc_sampler with each plate's device capacitance added to VSSA.

    The device part is the plate's capacitance in the block run less every extracted capacitor
    on that plate at the corner's MIM scale; on the output it holds the comparator's input.
    """
    network, driven = extracted.sampler_network(text, 0.0, mim_scale)
    table = extracted.capacitances(text, "kc_sampler", mim_scale)
    added = {}
    for name, plate in extracted.PLATES.items():
        wired = sum(wiring + sum(devices) for pair, (wiring, devices) in table.items()
                    if name in pair and len(pair) == 2)
        device = blocks[f"plate_{name}_p"] - wired
        if device < 0:
            raise ValueError(f"plate {name}: the block run's {blocks[f'plate_{name}_p'] * 1e15:.1f} fF is below "
                             f"the extracted {wired * 1e15:.1f} fF")
        network.add(plate, "vssa", device)
        added[plate] = device
    return network, driven, added


def tracking(blocks):
    """Settling factors of the RST and SIG windows: one pixel source, four plates behind boosters.

    The pixel starts its step to VSIG half an edge before the clock edge that ends the RST
    window, and the plates follow it until the switches open, so a share of the step reaches
    the held charge: the window run's difference over its step.
    """
    switch = blocks["ron_ohm"] + blocks["ground_ohm"]
    step = blocks["step_1"] - blocks["step_0"]
    edge = [(blocks[f"held_{side}_0"] - blocks[f"held_{side}_1"]) / step for side in "pn"]
    return Tracking(settling(WINDOW_NS, SOURCE_OHM, switch, blocks["plate_s1i_p"]),
                    settling(WINDOW_NS, SOURCE_OHM, switch, blocks["plate_s2i_p"]),
                    sum(edge) / 2)


def column(text, blocks, vdda, vref=0.5):
    """The Converter of a column, and the parts it was built from."""
    scale = blocks["mim_unit"] / mim_farads(SAMPLER_UNIT_UM, SAMPLER_UNIT_UM)
    network, driven, added = sampler_network(text, blocks, scale)
    devices = Devices({"nfet": blocks["cox_nfet"], "lvt": blocks["cox_lvt"]},
                      {"nfet": blocks["vth_nfet"], "lvt": blocks["vth_lvt"]})
    stack = Stack(network, driven, tracking(blocks), devices)
    found = extracted.dac(text, scale)
    dac = Dac(found, blocks["cl_reset_ff"] * 1e-15, vref)
    converter = Converter(stack, dac, blocks["offset_mv"] * 1e-3, vdda=vdda, vref=vref)
    return converter, found, added


def stack_gain(converter, gain):
    """k in VPP - VNN = 2 g k DeltaV + constant."""
    return converter.line(gain, "stack")[1] / (2 * GAIN[gain])


def noise(converter, found, blocks, kelvin, gain="+6"):
    """Input-referred noise at a gain, in volts: the comparator's plus sampling and DAC kT/C.

    Each side samples four capacitors (C1 and C2 of both halves), each with kT over its plate's
    whole capacitance, and at +6 dB the stack adds all four in series, so each enters VPP - VNN
    with the stack gain k. Each DAC top plate is reset to VCM with kT over its whole capacitance.
    The charge steps after sampling (join, share, stack) add no term here.
    """
    thermal = BOLTZMANN * kelvin
    k = stack_gain(converter, gain)
    plates = [blocks["plate_s1i_p"], blocks["plate_s2i_p"], blocks["plate_s1ii_p"], blocks["plate_s2ii_p"]]
    sampled = 2 * sum(thermal / farads for farads in plates) * k ** 2
    top = 31 * found["msb_unit"] + found["top_load"] + blocks["cl_reset_ff"] * 1e-15 + found["match_a"]
    if gain == "+6":
        top += found["match_b"]
    dac = 2 * thermal / top
    at_input = sampled + dac + blocks["noise_v"] ** 2
    return math.sqrt(at_input) / (2 * GAIN[gain] * k), math.sqrt(sampled), math.sqrt(dac)


def linearity(converter, hits_a_code=32):
    """DNL and INL at 0 dB from a ramp over the whole range, noise-free."""
    span = FULL_SCALE["0"]
    levels = np.linspace(-0.05 * span, 1.05 * span, int(1.1 * CODES * hits_a_code))
    return dnl_inl(converter.codes("0", levels))


def sndr(converter, input_noise, seed=1, length=4096, cycles=127):
    """SNDR at 0 dB of a coherent sine of 0.99 of full scale, noise drawn from a fixed seed."""
    random = np.random.default_rng(seed)
    span = FULL_SCALE["0"]
    levels = coherent_sine(length, cycles, amplitude=0.495, middle=0.5) * span
    levels = levels + input_noise * random.standard_normal(levels.shape)
    return sndr_db(converter.codes("0", levels), cycles)


def mismatch_columns(converter, found, columns=1000, seed=1, hits_a_code=16):
    """Worst |DNL| and |INL| of each column with every DAC capacitor drawn from the kit's MIM mismatch.

    sigma(C)/C = 2.8 % / sqrt(area in um2), from each capacitor's extracted value at 2 fF/um2;
    each column also takes a comparator offset of COMPARATOR_OFFSET_SIGMA.
    """
    random = np.random.default_rng(seed)
    nominal_dac = converter.dac
    worst_dnl, worst_inl = [], []
    span = FULL_SCALE["0"]
    levels = np.linspace(-0.05 * span, 1.05 * span, int(1.1 * CODES * hits_a_code))
    for _ in range(columns):
        drawn = {}
        for side in ("p", "n"):
            drawn[side] = dict(found)
            for name in ("bridge_device", "match_a", "match_b"):
                drawn[side][name] = found[name] * (1 + sigma(found[name]) * random.standard_normal())
            drawn[side]["msb_units"] = [found["msb_unit"] * (1 + sigma(found["msb_unit"]) * random.standard_normal())
                                        for _ in range(31)]
            drawn[side]["lsb_units"] = [found["lsb_unit"] * (1 + sigma(found["lsb_unit"]) * random.standard_normal())
                                        for _ in range(32)]
        converter.dac = MismatchedDac(nominal_dac, drawn)
        converter.dac_levels = {}
        threshold = converter.threshold
        converter.threshold = threshold + COMPARATOR_OFFSET_SIGMA * random.standard_normal()
        dnl, inl = dnl_inl(converter.codes("0", levels))
        converter.threshold = threshold
        worst_dnl.append(np.abs(dnl).max())
        worst_inl.append(np.abs(inl).max())
    converter.dac = nominal_dac
    converter.dac_levels = {}
    return np.array(worst_dnl), np.array(worst_inl)


def sigma(farads):
    side = math.sqrt(farads / 2e-15)
    return MATCHING_PCT_UM / 100 / side


class MismatchedDac:
    """Both sides of the DAC with their own units: each bit weighs its own drawn units."""

    def __init__(self, nominal, drawn):
        self.nominal = nominal
        self.drawn = drawn

    def difference(self, gain, codes):
        levels = {}
        for side in ("p", "n"):
            units = self.drawn[side]
            found = dict(units)
            msb = np.array(units["msb_units"])
            lsb = np.array(units["lsb_units"])
            msb_bits = [msb[(1 << bit) - 1:(1 << (bit + 1)) - 1].sum() for bit in range(5)]
            lsb_bits = [lsb[(1 << bit) - 1:(1 << (bit + 1)) - 1].sum() for bit in range(5)]
            dac = Dac(found, self.nominal.load, self.nominal.vref)
            levels[side] = dac.top(side, gain, codes, msb_bits, lsb_bits, lsb[-1])
        return levels["p"] - levels["n"]
