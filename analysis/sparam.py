import argparse
import sys

import numpy as np
import skrf

from .report import MeasurementError, run, signoff_file
from .wrdata import read_wrdata

SWEEP_LOW = 1e6
SWEEP_HIGH = 10e9
EDGE_TOLERANCE = 1e-3
REFERENCE = 500e6
BAND_LOW = 50e6
BAND_HIGH = 1.5e9
FLATNESS_DB = 3.0


def db(values):
    return 20 * np.log10(np.abs(values))


def interpolate_db(frequency, values_db, at):
    if not frequency[0] * (1 - EDGE_TOLERANCE) <= at <= frequency[-1] * (1 + EDGE_TOLERANCE):
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), values_db))


def flat_bandwidth(frequency, s21_db, start=BAND_LOW, reference=REFERENCE, limit=FLATNESS_DB):
    reference_db = interpolate_db(frequency, s21_db, reference)
    offset = interpolate_db(frequency, s21_db, start) - reference_db
    if abs(offset) > limit:
        return start

    # WALK UP FROM START
    above = frequency > start
    points = np.concatenate([[start], frequency[above]])
    offsets = np.concatenate([[offset], s21_db[above] - reference_db])
    for index in range(1, len(points)):
        if abs(offsets[index]) > limit:
            line = np.copysign(limit, offsets[index])
            fraction = (line - offsets[index - 1]) / (offsets[index] - offsets[index - 1])
            low, high = np.log10(points[index - 1]), np.log10(points[index])
            return float(10 ** (low + fraction * (high - low)))
    raise MeasurementError(
        f"S21 stays within {limit:g} dB of its {reference / 1e6:g} MHz value up to the "
        f"last point at {frequency[-1] / 1e9:g} GHz"
    )


def worst_in_band(frequency, values_db, low=BAND_LOW, high=BAND_HIGH):
    inside = (frequency > low) & (frequency < high)
    edges = [interpolate_db(frequency, values_db, low), interpolate_db(frequency, values_db, high)]
    return float(max(np.max(values_db[inside], initial=-np.inf), *edges))


def stability_factors(frequency, s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    transfer = np.abs(s12 * s21)
    if np.any(transfer == 0):
        raise MeasurementError("S12 S21 is zero, Rollett K is undefined")
    rollett = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * transfer)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + transfer)
    worst = int(np.argmin(rollett))
    return {
        "k_min": float(rollett[worst]),
        "k_min_ghz": float(frequency[worst] / 1e9),
        "mu_min": float(np.min(mu)),
        "delta_max": float(np.max(np.abs(delta))),
    }


def sparam_figures(frequency, s11, s21, s12, s22):
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must rise strictly from above 0 Hz")
    if frequency[0] > SWEEP_LOW * (1 + EDGE_TOLERANCE) or frequency[-1] < SWEEP_HIGH * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"sweep runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
            f"it must cover {SWEEP_LOW:g} Hz to {SWEEP_HIGH:g} Hz"
        )

    s21_db = db(s21)
    s11_db = db(s11)
    figures = {
        "s21_500m_db": interpolate_db(frequency, s21_db, REFERENCE),
        "bw_3db_ghz": flat_bandwidth(frequency, s21_db) / 1e9,
        "s11_max_db": worst_in_band(frequency, s11_db),
        "s22_max_db": worst_in_band(frequency, db(s22)),
        "s11_50m_db": interpolate_db(frequency, s11_db, BAND_LOW),
    }

    # STABILITY OVER THE WHOLE SWEEP
    inside = (frequency >= SWEEP_LOW * (1 - EDGE_TOLERANCE)) & (
        frequency <= SWEEP_HIGH * (1 + EDGE_TOLERANCE)
    )
    figures.update(
        stability_factors(frequency[inside], s11[inside], s21[inside], s12[inside], s22[inside])
    )
    return figures


def write_touchstone(folder, frequency, s11, s21, s12, s22, z0=50.0):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0, name="neeband"
    )
    network.write_touchstone(filename="neeband", dir=str(folder), skrf_comment=False)


def read_sparameters(path):
    """Frequency and (S11, S21, S12, S22) of an sparam.txt written by wrdata."""
    table = read_wrdata(path, scale="frequency")
    return table.scale_values(), [
        table.vector(name, complex_values=True) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
    ]


def measure(argv):
    parser = argparse.ArgumentParser(prog="analysis.sparam")
    parser.parse_args(argv)

    path = signoff_file("sparam.txt")
    frequency, (s11, s21, s12, s22) = read_sparameters(path)
    write_touchstone(path.parent, frequency, s11, s21, s12, s22)
    return sparam_figures(frequency, s11, s21, s12, s22)


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv, "analysis.sparam")


if __name__ == "__main__":
    raise SystemExit(main())
