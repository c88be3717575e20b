# ----------------------------------------------------------------------------
# noise.py   noise figure from .noise against a 290 K source
# ----------------------------------------------------------------------------
import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise_v_per_rthz, source_ohm=50.0):
    """NF from the input-referred noise of the amplifier alone.

    The bench makes its source and load resistors noiseless, so the noise
    referred to the source EMF is the amplifier's own. It is held against a
    source at 290 K, whatever temperature the circuit is simulated at.
    """
    if not math.isfinite(inoise_v_per_rthz) or inoise_v_per_rthz < 0:
        raise ValueError(f"input noise {inoise_v_per_rthz!r} V/rtHz is not a density")
    source = 4 * BOLTZMANN * T0 * source_ohm
    return 10 * math.log10(1 + inoise_v_per_rthz ** 2 / source)
