# ----------------------------------------------------------------------------
# mixer_gm.py   transconductor IIP3 against the ST2 code
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from gavlna.post import say
from gavlna.spectrum import WaveformError, load_waveform, two_tone_iip3

# Two-tone test, as in benches/mixer_gm.sp
TONE_LOW_HZ  = 910e6
TONE_HIGH_HZ = 920e6
TONE_DBM     = -12.5
FFT_S        = (50e-9, 150e-9)
CODES        = range(16)
DEFAULT_CODE = 8

# The files hold the differential node-A current. It is read as a voltage
# across a nominal 50 ohm so that the tone levels come out in dBm. IIP3 is
# referred to the source's available power, so the scale drops out.
NOMINAL_OHM = 50.0


# ============================================================================
# One code
# ============================================================================
def code_figures(path):
    """IIP3 at the worse IM3 side and the peak RF current of one half, in A."""
    time, current = load_waveform(path)
    start, stop = FFT_S
    result = two_tone_iip3(time, current * NOMINAL_OHM, TONE_LOW_HZ, TONE_HIGH_HZ, TONE_DBM,
                           start, stop)

    # each half carries half the differential current
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    swing = current[inside] - np.mean(current[inside])
    result["rf_peak_half_a"] = float(np.max(np.abs(swing))) / 2
    return result


def peak_code(iip3_by_code):
    """Code of the highest IIP3, the lowest such code on a tie."""
    if not iip3_by_code:
        raise WaveformError("no codes to compare")
    best = max(iip3_by_code.values())
    return min(code for code, iip3 in iip3_by_code.items() if iip3 == best)


# ============================================================================
# Bench
# ============================================================================
def mixer_gm(folder):
    results = {code: code_figures(os.path.join(folder, f"mixer_gm_code{code}.dat"))
               for code in CODES}
    iip3 = {code: result["iip3_dbm"] for code, result in results.items()}
    for code in CODES:
        say(f"iip3_code{code}_dbm", iip3[code])
    best = peak_code(iip3)
    print(f"peak_code = {best}")
    say("iip3_peak_dbm", iip3[best])
    say("rf_peak_half_ma", results[DEFAULT_CODE]["rf_peak_half_a"] * 1e3)


def main(argv=None):
    from gavlna.post import main as post_main
    return post_main(["mixer_gm"] + list(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())
