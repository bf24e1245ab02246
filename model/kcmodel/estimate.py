"""First charge estimate of the gain-match capacitors, the bridge and the DAC reset code.

Plate loads come from the kit's metal3 coefficients; switch junctions, the comparator's
input in reset and wiring are estimates until the blocks are simulated and drawn.
Run: python3 -m kcmodel.estimate (from model/).
"""

import math
from dataclasses import replace

from .stack import (FEMTO, MIM_AREA_FF_PER_UM2, MIM_DW_UM, Dac, Sampler, bridge_for, dac_gain, dac_level,
                    metal3_plate_farads, mim_farads, pivot_code, share_gain, signal_gain)

SAMPLING_SIDE_UM = 31.47
MSB_SIDE_UM = 11.0
LSB_SIDE_UM = 4.0

# estimated loads, farads
SWITCH = 0.9 * FEMTO            # one W = 1 um plate switch terminal: junction and overlap
BOOSTED_SWITCH = 6.0 * FEMTO    # one bootstrapped input switch terminal
PLATE_WIRE = 2.0 * FEMTO        # top-plate strap of a 2 pF MIM
OUTPUT_WIRE = 3.0 * FEMTO       # T2 of half I to the comparator
COMPARATOR_RESET = 20.0 * FEMTO  # comparator input in reset
DAC_TOP_WIRE = 10.0 * FEMTO     # MSB top plates and the run to the comparator
DAC_LOW_WIRE = 3.0 * FEMTO      # LSB top plates and the bridge


def sampler():
    metal3 = metal3_plate_farads(SAMPLING_SIDE_UM, SAMPLING_SIDE_UM)
    return Sampler(
        cs=mim_farads(SAMPLING_SIDE_UM, SAMPLING_SIDE_UM),
        s1=BOOSTED_SWITCH + 3 * SWITCH + PLATE_WIRE,
        b1=metal3 + 3 * SWITCH,
        s2=BOOSTED_SWITCH + 3 * SWITCH + PLATE_WIRE + metal3,
        t2=3 * SWITCH + PLATE_WIRE + OUTPUT_WIRE,
        cl=COMPARATOR_RESET,
    )


def side_um(farads):
    return math.sqrt(farads / FEMTO / MIM_AREA_FF_PER_UM2) - MIM_DW_UM


def dac(top_load=None):
    unit = mim_farads(MSB_SIDE_UM, MSB_SIDE_UM)
    lsb_unit = mim_farads(LSB_SIDE_UM, LSB_SIDE_UM)
    low = DAC_LOW_WIRE + 2 * SWITCH
    top = COMPARATOR_RESET + DAC_TOP_WIRE + 3 * SWITCH if top_load is None else top_load
    return Dac(unit=unit, lsb_unit=lsb_unit, bridge=bridge_for(unit, lsb_unit, low), top_load=top, low_load=low)


def match_for(plain, ratio, loaded=0.0):
    """Capacitor that scales the DAC step by ratio, on a top plate that already carries loaded."""
    total = plain.unit * 32 + plain.top_load + loaded
    return total * (1 / ratio - 1)


def estimate():
    network = sampler()
    k = {gain: signal_gain(network, gain) for gain in ("-6", "0", "+6")}
    converter = dac()
    reset = pivot_code(converter)
    zero_db = match_for(converter, k["0"] / k["-6"])
    six_db = match_for(converter, k["+6"] / k["0"], zero_db)
    return {
        "k_minus6": k["-6"], "k_0": k["0"], "k_plus6": k["+6"], "k_share": share_gain(network),
        "plus6_unmatched_pct": 100 * (k["+6"] / k["0"] - 1),
        "minus6_unmatched_pct": 100 * (k["-6"] / k["0"] - 1),
        "dac_gain": dac_gain(converter, reset),
        "reset_code": reset,
        "code0_mv": 1e3 * dac_level(converter, 0, reset),
        "bridge_ff": converter.bridge / FEMTO, "bridge_side_um": side_um(converter.bridge),
        "match_0db_ff": zero_db / FEMTO, "match_0db_side_um": side_um(zero_db),
        "match_6db_ff": six_db / FEMTO, "match_6db_side_um": side_um(six_db),
    }


if __name__ == "__main__":
    for name, value in estimate().items():
        print(f"{name} = {value:.6g}")
