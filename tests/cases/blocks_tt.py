"""Writes blocks_tt.json beside this file: block figures at tt for the behavioural loop until the
model bench measures them.

Sources are the first loop's osc and lock benches at tt (schematic). Only band 4 has measured
points there. Its converter points come from integrating dV/dC = 1/(dC/dV) through the measured
slopes, anchored at the lock point (band 4, 1.461 V, 3.0 GHz). The other bands take band 4's
curve scaled by their own Td, and the other pump codes take the code 4 gain scaled by (4 + code)/8.
The detector, preset follower and delay figures are those of the model bench's block runs at tt
(schematic), typed in, with the preset curve taken every 0.1 V.
"""

import json
import pathlib

import numpy as np

VMID = 1.4977
DELAYS = [73.33e-12, 61.83e-12, 53.50e-12, 46.80e-12, 41.86e-12, 37.51e-12, 34.00e-12, 31.04e-12]
WEIGHTS = [0.1, 0.3, 0.5, 0.7, 0.9]
FREQUENCIES = [3.890e9, 3.324e9, 2.869e9, 2.632e9, 2.498e9]
SLOPES = [-1.197, -1.250, -1.479, -2.081, -1.999]
LOCK_VCTRL = 1.461
LOCK_FREQUENCY = 3.0e9
GAIN_CODE4 = 46.6e-6
DETECTOR = {"pulse_s": 0.550e-9, "hold_lag_s": 0.75e-9, "hold_rise_s": 2.009e-9, "wide_dn_lag_s": 0.15e-9,
            "wide_up_lag_s": 0.15e-9}
LOOP_DELAYS = {"tri_s": 1.074e-9, "pump_stop_s": 3.151e-9, "divider_s": 0.542e-9, "logic_s": 0.222e-9}
PRESET_VCTRL = [round(0.1 * step, 1) for step in range(26)]
PRESET_CURRENT = [1.076e-3, 1.074e-3, 1.072e-3, 1.070e-3, 1.067e-3, 1.064e-3, 1.058e-3, 1.046e-3, 1.026e-3,
                  0.9992e-3, 0.9637e-3, 0.9197e-3, 0.8678e-3, 0.8063e-3, 0.7281e-3, 0.1086e-3, -82.22e-6,
                  -82.62e-6, -82.98e-6, -83.33e-6, -83.67e-6, -83.99e-6, -84.32e-6, -84.64e-6, -84.97e-6,
                  -85.31e-6]


def blocks():
    weights = np.array(WEIGHTS)
    frequencies = np.array(FREQUENCIES)
    inverse = 1.0 / np.array(SLOPES)
    rise = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(weights))])
    lock_weight = np.interp(np.log(LOCK_FREQUENCY), np.log(frequencies[::-1]), weights[::-1])
    vctrl = LOCK_VCTRL + rise - np.interp(lock_weight, weights, rise)
    bands = {}
    converter = {}
    for band, delay in enumerate(DELAYS):
        scaled = frequencies * DELAYS[4] / delay
        bands[str(band)] = {"c": WEIGHTS, "vctrl_v": [round(v, 5) for v in vctrl],
                            "f_hz": [round(f, -5) for f in scaled]}
        converter[str(band)] = {"vctrl_v": [round(v, 5) for v in vctrl], "c": WEIGHTS}
    return {
        "corner": "tt",
        "vmid_v": VMID,
        "oscillator": {"td_s": DELAYS, "bands": bands},
        "converter": converter,
        "pump": {"gain_a": [round(GAIN_CODE4 * (4 + code) / 8, 9) for code in range(8)]},
        "filter": {"r_ohm": 3.8e3, "c1_f": 54e-12, "c2_f": 3.4e-12},
        "detector": DETECTOR,
        "delays": LOOP_DELAYS,
        "preset": {"vctrl_v": PRESET_VCTRL, "current_a": PRESET_CURRENT, "resistance_ohm": 132.0,
                   "source_a": 1.076e-3, "sink_a": 85.3e-6},
    }


if __name__ == "__main__":
    path = pathlib.Path(__file__).with_suffix(".json")
    path.write_text(json.dumps(blocks(), indent=1) + "\n")
