"""Writes lock_points_tt.json beside this file: a stand-in list of lock points in the form that
the model bench reads (band, n, vctrl_v, kvco_hz_per_v), for the tests of the gain check.

It is not a measurement. The points are the loop gain's own lock points on blocks_tt.json, and
the gain at every point with C above 0.75 is scaled by 0.86, the ratio of the oscillator gain
measured on transistors to the scaled band-4 curve's at band 4, N = 20, tt (1.17 against
1.36 GHz/V), so that the list differs from the band curves where the transistor runs do.
"""

import json
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from bogvco import loopgain  # noqa: E402

BAND_END = 0.75
BAND_END_RATIO = 1.17 / 1.36


def lock_points():
    blocks = json.loads((HERE / "blocks_tt.json").read_text())
    points = []
    for band, ratio, weight, vctrl, gain, _, _ in loopgain.evaluate(blocks):
        hertz = gain / (2 * math.pi) * (BAND_END_RATIO if weight > BAND_END else 1.0)
        points.append({"band": band, "n": ratio, "vctrl_v": round(vctrl, 5), "kvco_hz_per_v": round(hertz, -5)})
    return points


if __name__ == "__main__":
    (HERE / "lock_points_tt.json").write_text(json.dumps(lock_points(), indent=1) + "\n")
