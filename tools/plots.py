#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet plots from a signoff run's results
# ----------------------------------------------------------------------------
# Writes doc/sparams.png, doc/twotone.png and doc/compression.png from the
# run folders that `signoff run signoff/gavlna.toml` leaves in
# build/signoff/gavlna/spec, and doc/noise.png from the noise_band runs that
# `make plots` makes first.
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from gavlna.compression import analyse
from gavlna.post import COMPRESSION_WINDOW_PERIODS, SETTLE_V, TONE_HZ
from gavlna.noise import noise_figure_db
from gavlna.sparams import db, load_sparams
from gavlna.spectrum import load_waveform

RUN = "build/signoff/gavlna/spec"
NOISE_RUN = "build/noise_band/spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def netlist(folder):
    """Which netlist of the core a run simulated, read from its cells.spice."""
    with open(os.path.join(folder, "cells.spice")) as handle:
        return "extracted core" if "* lna_core, extracted by Magic" in handle.read() else "schematic"


def sparams(path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, matrix = load_sparams(os.path.join(RUN, "ac", corner, "ac.dat"))
        line, = axis.plot(frequency / 1e6, db(matrix[:, 1, 0]), label=f"S21 {corner}")
        axis.plot(frequency / 1e6, db(matrix[:, 0, 0]), "--", color=line.get_color())
    axis.axvspan(902, 928, color="0.9")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S21 solid, S11 dashed (dB)")
    axis.set_title(f"gavlna S-parameters, {netlist(os.path.join(RUN, 'ac', 'tt'))}, code 8, signoff run")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def twotone(path):
    time, value = load_waveform(os.path.join(RUN, "twotone", "tt", "twotone.dat"))
    keep = (time >= 100e-9) & (time < 300e-9 - 1e-13)
    segment = value[keep]
    spectrum = 2 * np.abs(np.fft.rfft(segment)) / len(segment)
    frequency = np.fft.rfftfreq(len(segment), time[1] - time[0])
    power = 10 * np.log10(np.maximum(spectrum, 1e-12) ** 2 / 100 / 1e-3)
    inside = (frequency > 840e6) & (frequency < 980e6)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.stem(frequency[inside] / 1e6, power[inside], bottom=-140, basefmt=" ")
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power into 50 ohm (dBm)")
    axis.set_title(f"gavlna two-tone output at tt, -25 dBm per tone, "
                   f"{netlist(os.path.join(RUN, 'twotone', 'tt'))}, signoff run", fontsize=9)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)


def noise(path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        rows = np.loadtxt(os.path.join(NOISE_RUN, "noise_band", corner, "noise_band.dat"),
                          skiprows=1, ndmin=2)
        if rows.shape[1] != 3 or len(rows) != 41:
            raise SystemExit(f"error: {corner}: noise_band.dat is not 41 rows of 3 columns")
        axis.plot(rows[:, 0] / 1e6, [noise_figure_db(value) for value in rows[:, 1]], label=corner)
    axis.axvspan(902, 928, color="0.9")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title(f"gavlna noise figure, "
                   f"{netlist(os.path.join(NOISE_RUN, 'noise_band', 'tt'))}, code 8, make plots",
                   fontsize=9)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def compression(path):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = os.path.join(RUN, "compression", corner)
        result = analyse(os.path.join(folder, "compression.dat"), TONE_HZ,
                         COMPRESSION_WINDOW_PERIODS, SETTLE_V)
        axis.plot([step.pin_dbm for step in result["steps"]], result["gains"], "o-",
                  label=f"{corner}, P1dB {result['p1db_dbm']:.1f} dBm")
    axis.set_xlabel("available input power at 915 MHz (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"gavlna compression, {netlist(os.path.join(RUN, 'compression', 'tt'))}, "
                   f"code 8, signoff run", fontsize=9)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    noise("doc/noise.png")
    compression("doc/compression.png")
    sparams("doc/sparams.png")
    twotone("doc/twotone.png")
