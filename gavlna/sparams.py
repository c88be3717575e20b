# ----------------------------------------------------------------------------
# sparams.py   gain, match and stability from two-port S-parameters
# ----------------------------------------------------------------------------
import numpy as np

from gavlna.spectrum import WaveformError

Z0 = 50.0
COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]


# ============================================================================
# Files
# ============================================================================
def load_sparams(path):
    """Frequencies and an (n, 2, 2) complex matrix from ngspice wrdata of an sp run."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such S-parameter file")
    if header != COLUMNS:
        raise WaveformError(f"{path}: header {' '.join(header)!r} is not {' '.join(COLUMNS)!r}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: unreadable rows")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 2:
        raise WaveformError(f"{path}: expected {len(COLUMNS)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequencies do not rise")
    parts = data[:, 1::2] + 1j * data[:, 2::2]
    matrix = np.empty((len(data), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = parts.T
    return frequency, matrix


# ============================================================================
# Figures
# ============================================================================
def db(value):
    return 20 * np.log10(np.abs(value))


def at(frequency, values, target):
    """The value at a grid frequency; the grid must hold the target."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise WaveformError(f"{target:g} Hz is not on the frequency grid")
    return values[index]


def band(frequency, values, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any() or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveformError(f"the grid does not cover {low:g} to {high:g} Hz")
    return values[inside]


def worst_s11_db(frequency, matrix, low, high):
    return float(np.max(band(frequency, db(matrix[:, 0, 0]), low, high)))


def worst_in_band_db(frequency, matrix, row, column, low, high):
    """Largest magnitude of one S-parameter across the band, in dB."""
    return float(np.max(band(frequency, db(matrix[:, row, column]), low, high)))


def mu(matrix):
    """Edwards-Sinsky mu of the input port, at each frequency."""
    s11, s21, s12, s22 = matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def input_resistance(matrix, z0=Z0):
    s11 = matrix[:, 0, 0]
    return np.real(z0 * (1 + s11) / (1 - s11))
