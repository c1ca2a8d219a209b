import argparse
import re
import sys

import numpy as np

from .report import MeasurementError, run, signoff_file
from .wrdata import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
SPOT = 1e9
SPOT_TOLERANCE = 1e-3
SUM_TOLERANCE = 0.02
CONTRIBUTORS = 6

# Sub-parts that ngspice writes beside a device total (BSIM4 with a dot,
# the other models with an underscore)
PARTS = (
    ".rd", ".rs", ".rg", ".rbps", ".rbpd", ".rbpb", ".rbsb", ".rbdb", ".id", ".1overf",
    ".igs", ".igd", ".igb", ".corl",
    "_thermal", "_1overf", "_rd", "_rs", "_rg", "_id", "_rb", "_rc", "_re", "_ib", "_ic",
    "_igs", "_igd", "_igb",
)
TOTALS = ("onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total")


def noise_figure_db(input_density, rs):
    return float(10 * np.log10(1 + input_density**2 / (4 * BOLTZMANN * T0 * rs)))


def power_at(frequency, density, at=SPOT):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] * (1 - SPOT_TOLERANCE) <= at <= frequency[-1] * (1 + SPOT_TOLERANCE):
        if len(frequency) == 1:
            return float(power[0])
        return float(np.interp(np.log10(at), np.log10(frequency), power))
    raise MeasurementError(
        f"noise sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz misses {at:g} Hz"
    )


def device_totals(vectors):
    names = [name for name in vectors if name.startswith("onoise") and name not in TOTALS]
    present = set(names)
    totals = {}
    for name in names:
        if any(name.endswith(part) and name[: -len(part)] in present for part in PARTS):
            continue
        totals[name[len("onoise_"):]] = vectors[name]
    return totals


def instance_group(device):
    # m.x1.xm3.msky130_fd_pr__nfet_01v8 belongs to x1.xm3: the type letter and
    # the model's own leaf device are dropped.
    # The twenty slices of a stage (xu1 to xu20) are summed as one group.
    parts = device.split(".")
    if len(parts) < 3:
        return device
    return re.sub(r"\bxu\d+\b", "slices", ".".join(parts[1:-1]))


def sanitise(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def spot_name(frequency):
    for unit, scale in (("g", 1e9), ("m", 1e6), ("k", 1e3)):
        if frequency >= scale:
            return f"nf_{frequency / scale:g}{unit}_db".replace(".", "p")
    return f"nf_{frequency:g}_db".replace(".", "p")


def noise_figures(frequency, input_density, output_density, devices, rs, load, also=()):
    output_power = power_at(frequency, output_density)
    if output_power <= 0:
        raise MeasurementError("output noise is zero")
    figures = {"nf_1g_db": noise_figure_db(np.sqrt(power_at(frequency, input_density)), rs)}
    for spot in also:
        figures[spot_name(spot)] = noise_figure_db(
            np.sqrt(power_at(frequency, input_density, at=spot)), rs
        )

    # SHARES BY INSTANCE
    shares = {}
    for device, density in devices.items():
        group = sanitise(instance_group(device))
        shares[group] = shares.get(group, 0.0) + 100 * power_at(frequency, density) / output_power
    if not shares:
        raise MeasurementError("no per-device noise vectors")
    total = sum(shares.values())
    if abs(total - 100) > 100 * SUM_TOLERANCE:
        raise MeasurementError(f"device contributions add up to {total:.2f}% of onoise_spectrum")

    load_group = sanitise(load)
    ranked = sorted(
        ((share, group) for group, share in shares.items() if group != load_group), reverse=True
    )
    for share, group in ranked[:CONTRIBUTORS]:
        figures[f"contrib_{group}_pct"] = share
    if load_group in shares:
        figures["contrib_load_pct"] = shares[load_group]
    return figures


def measure(argv):
    parser = argparse.ArgumentParser(prog="analysis.noise")
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--load", default="rload")
    parser.add_argument("--also", type=float, action="append", default=[],
                        help="another spot frequency in Hz, printed as its own noise figure")
    args = parser.parse_args(argv)

    table = read_wrdata(signoff_file("noise.txt"), scale="frequency")
    frequency = table.scale_values()
    return noise_figures(
        frequency,
        table.vector("inoise_spectrum", complex_values=False),
        table.vector("onoise_spectrum", complex_values=False),
        device_totals(table),
        args.rs,
        args.load,
        args.also,
    )


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv, "analysis.noise")


if __name__ == "__main__":
    raise SystemExit(main())
