import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .dft import dbm, tone_amplitude
from .report import MeasurementError, run, signoff_file
from .wrdata import read_wrdata

SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
PRODUCT_FLOOR = 1e-9  # of the tone amplitude at the load


@dataclass
class Intermodulation:
    pin_dbm: float
    gain_db: float
    im3_dbm: float
    iip3_dbm: float


def intermodulation(time, source, load, f1, f2, stop, window, rs=50.0, rl=50.0):
    spacing = f2 - f1
    if not spacing > 0:
        raise MeasurementError(f"upper tone {f2:g} Hz must lie above the lower tone {f1:g} Hz")
    if abs(f1 / spacing - round(f1 / spacing)) > 1e-6:
        raise MeasurementError(f"tone {f1:g} Hz is not a whole multiple of the spacing {spacing:g} Hz")
    periods = window * spacing
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"window {window:g} s holds no whole number of {spacing:g} Hz periods")
    start = stop - window

    def amplitude(signal, frequency):
        return tone_amplitude(time, signal, frequency, start, stop)

    # POWER IN EACH TONE
    pin = [dbm(amplitude(source, frequency) ** 2 / (8 * rs)) for frequency in (f1, f2)]
    tones = [amplitude(load, frequency) for frequency in (f1, f2)]
    products = [amplitude(load, 2 * f1 - f2), amplitude(load, 2 * f2 - f1)]
    if not np.all(np.isfinite(pin)) or min(tones) <= 0:
        raise MeasurementError("a tone is missing from the source or the load")
    if min(products) <= PRODUCT_FLOOR * min(tones):
        raise MeasurementError("a third-order product is missing from the load")
    pout = [dbm(tone**2 / (2 * rl)) for tone in tones]
    im3 = [dbm(product**2 / (2 * rl)) for product in products]

    # WORSE SIDE AT A SLOPE OF 3
    lower = pin[0] + (pout[0] - im3[0]) / 2
    upper = pin[1] + (pout[1] - im3[1]) / 2
    worse = 0 if lower <= upper else 1
    return Intermodulation(
        pin_dbm=float(np.mean(pin)),
        gain_db=float(np.mean(pout) - np.mean(pin)),
        im3_dbm=float(im3[worse]),
        iip3_dbm=float(min(lower, upper)),
    )


def intercept(levels):
    # The lowest level gives the intercept. The next one shows that the
    # products rise at a slope of 3 there, above any numerical floor.
    if len(levels) < 2:
        raise MeasurementError("at least two input levels are needed")
    levels = sorted(levels, key=lambda level: level.pin_dbm)
    low, high = levels[0], levels[1]
    if high.pin_dbm - low.pin_dbm < 1:
        raise MeasurementError("the two lowest input levels lie less than 1 dB apart")
    slope = (high.im3_dbm - low.im3_dbm) / (high.pin_dbm - low.pin_dbm)
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise MeasurementError(
            f"third-order products rise at a slope of {slope:.2f} from {low.pin_dbm:.1f} dBm, not {SLOPE:g}"
        )
    return low.iip3_dbm, float(slope)


def spectrum(time, signal, start, stop, rl=50.0):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 8:
        raise MeasurementError("time and signal must hold the same eight or more samples")
    step = float(np.median(np.diff(time)))
    first = int(np.searchsorted(time, start - step / 2))
    count = int(round((stop - start) / step))
    if start < time[0] - step / 2 or first + count > len(time) or count < 8:
        raise MeasurementError(f"window {start:g} s to {stop:g} s is not covered by the record")
    values = signal[first:first + count]
    if np.max(np.abs(np.diff(time[first:first + count]) - step)) > 0.01 * step:
        raise MeasurementError("time grid is not uniform in the window (linearize before wrdata)")
    amplitude = 2 * np.abs(np.fft.rfft(values - np.mean(values))) / count
    return np.fft.rfftfreq(count, step), dbm(np.maximum(amplitude, 1e-30) ** 2 / (2 * rl))


def spectral_lines(frequency, power_dbm, lines, top):
    # Power in each named line, and the largest bin up to top that is none of them
    resolution = frequency[1] - frequency[0]
    named = {}
    taken = np.zeros(len(frequency), dtype=bool)
    taken[0] = True
    for name, at in lines.items():
        index = int(round(at / resolution))
        if abs(index * resolution - at) > 1e-6 * resolution or not 0 < index < len(frequency):
            raise MeasurementError(f"{name} at {at:g} Hz falls between bins of {resolution:g} Hz")
        named[name] = float(power_dbm[index])
        taken[index] = True
    other = ~taken & (frequency <= top)
    if not np.any(other):
        raise MeasurementError("no bin is left for the floor")
    floor = int(np.argmax(np.where(other, power_dbm, -np.inf)))
    return named, float(frequency[floor]), float(power_dbm[floor])


def read_record(path, source="v(src)", load="v(load)"):
    table = read_wrdata(path, scale="time")
    time = table.scale_values()
    return time, table.vector(source, complex_values=False), table.vector(load, complex_values=False)


def measure(argv):
    parser = argparse.ArgumentParser(prog="analysis.twotone")
    parser.add_argument("--f1", type=float, default=1.0e9)
    parser.add_argument("--f2", type=float, default=1.01e9)
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--rl", type=float, default=50.0)
    parser.add_argument("records", nargs="+")
    args = parser.parse_args(argv)

    levels = []
    for name in args.records:
        time, source, load = read_record(signoff_file(name))
        levels.append(
            intermodulation(time, source, load, args.f1, args.f2, time[-1], args.window, args.rs, args.rl)
        )
    iip3, slope = intercept(levels)
    figures = {"iip3_dbm": iip3, "im3_slope": slope}
    for index, level in enumerate(sorted(levels, key=lambda level: level.pin_dbm), start=1):
        figures[f"pin_dbm_{index}"] = level.pin_dbm
        figures[f"gain_db_{index}"] = level.gain_db
        figures[f"im3_dbm_{index}"] = level.im3_dbm
    return figures


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv, "analysis.twotone")


if __name__ == "__main__":
    raise SystemExit(main())
