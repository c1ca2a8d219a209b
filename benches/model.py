import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis import compression, model_fit, sparam, twotone  # noqa: E402
from analysis.report import MeasurementError, run, signoff_file  # noqa: E402
from analysis.wrdata import read_wrdata  # noqa: E402

F0 = 1e9
TONES = (1.000e9, 1.010e9)
TWO_TONE_DBM = (-40.0, -30.0)
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 100e-9
TWO_TONE_STEP = 5e-12

# Steps of benches/compression.sp, read as the compression bench reads them
COMPRESSION_STEP = 20e-9
COMPRESSION_STEPS = 8
COMPRESSION_WINDOW = 10e-9

FAILED = re.compile(
    r"^\s*error\b|\berror:|timestep too small|aborted|simulation interrupted|no simulations run",
    re.IGNORECASE,
)


# NGSPICE AND OPENVAF
def simulate(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT
        )
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else "no error line"
        raise MeasurementError(f"{deck}: ngspice exits {result.returncode} ({detail})")
    return folder


def build_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "neeband.osdi"
    log = folder / "openvaf.log"
    osdi.unlink(missing_ok=True)
    with log.open("w") as stream:
        result = subprocess.run(
            ["openvaf", str(ROOT / "models" / "neeband.va"), "-o", str(osdi)],
            cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf exits {result.returncode}, see {log}")
    return osdi


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    if not Path(value).is_file():
        raise MeasurementError(f"{name} {value} is missing")
    return value


# DECKS
def transistor_deck(bench):
    # The project's own bench with the corner's header and netlist in front,
    # and its relative includes made absolute for the run folder.
    lines = (ROOT / bench).read_text().splitlines()
    deck = [
        lines[0],
        f".include {environment_file('SIGNOFF_HEADER')}",
        f".include {environment_file('SIGNOFF_NETLIST')}",
    ]
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def model_deck(template, **values):
    return string.Template((ROOT / "benches" / template).read_text()).substitute(values)


def model_card(parameters):
    fields = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model neeband_model neeband {fields}\n"


def parameters_of(input_port, output_port, a1, a3, poles):
    return {
        "rin": input_port.resistance,
        "cin": input_port.capacitance,
        "rout": output_port.resistance,
        "cout": output_port.capacitance,
        "a1": a1,
        "a3": a3,
        "fp1": poles[0],
        "fp2": poles[1],
    }


def two_tone(folder, card, osdi, level_dbm, f1=TONES[0], f2=TONES[1], window=TWO_TONE_WINDOW,
             settle=TWO_TONE_SETTLE, step=TWO_TONE_STEP):
    # Open-circuit amplitude of each tone for level_dbm available from 50 ohm
    amplitude = np.sqrt(8 * 50 * 10 ** (level_dbm / 10) / 1e3)
    stop = settle + window
    text = model_deck(
        "model_twotone.sp", model=card, osdi=osdi, amplitude=f"{amplitude:.9g}",
        f1=f"{f1:.9g}", f2=f"{f2:.9g}", step=f"{step:.6g}", stop=f"{stop:.9g}",
    )
    simulate(text, folder, "twotone")
    time, source, load = twotone.read_record(folder / "twotone.txt")
    return twotone.intermodulation(time, source, load, f1, f2, stop, window), (time, source, load)


# BENCH
def measure(argv):
    if argv:
        raise MeasurementError(f"unexpected arguments {argv}")
    folder = signoff_file(".").resolve()

    # TRANSISTORS
    simulate(transistor_deck("benches/sparam.sp"), folder / "transistor_sparam", "sparam")
    simulate(transistor_deck("benches/compression.sp"), folder / "transistor_compression", "compression")

    frequency, (s11, s21, s12, s22) = sparam.read_sparameters(folder / "transistor_sparam" / "sparam.txt")
    transistor = sparam.sparam_figures(frequency, s11, s21, s12, s22)
    record = read_wrdata(folder / "transistor_compression" / "compression.txt", scale="time")
    source_amplitudes, load_amplitudes = compression.step_amplitudes(
        record.scale_values(),
        record.vector("v(src)", complex_values=False),
        record.vector("v(load)", complex_values=False),
        F0, 0.0, COMPRESSION_STEP, COMPRESSION_STEPS, COMPRESSION_WINDOW,
    )
    steps = compression.compression_figures(source_amplitudes, load_amplitudes, 50, 50)

    # FIT
    input_port = model_fit.port_fit(frequency, s11)
    output_port = model_fit.port_fit(frequency, s22)
    a1, poles = model_fit.pole_fit(frequency, s21, input_port, output_port)
    a3 = model_fit.third_order_term(a1, steps["a1"], steps["a3"], input_port, F0)
    parameters = parameters_of(input_port, output_port, a1, a3, poles)

    # MODEL
    model_folder = folder / "model"
    osdi = build_model(model_folder)
    card = model_folder / "neeband_model.spice"
    card.write_text(model_card(parameters))

    sparam_folder = simulate(
        model_deck("model_sparam.sp", model=card, osdi=osdi), model_folder / "sparam", "sparam"
    )
    model_frequency, (m11, m21, _, m22) = sparam.read_sparameters(sparam_folder / "sparam.txt")
    levels = [
        two_tone(model_folder / f"twotone_{index}", card, osdi, level)[0]
        for index, level in enumerate(TWO_TONE_DBM, start=1)
    ]
    iip3, slope = twotone.intercept(levels)

    # COMPARISON AT F0
    def at(sweep, values):
        return model_fit.at_frequency(sweep, values, F0)

    model_s21 = at(model_frequency, m21)
    transistor_s21 = at(frequency, s21)
    return {
        "s21_err_db": model_fit.db_error(model_s21, transistor_s21),
        "iip3_dbm": iip3,
        "s11_err_db": model_fit.db_error(at(model_frequency, m11), at(frequency, s11)),
        "s22_err_db": model_fit.db_error(at(model_frequency, m22), at(frequency, s22)),
        "s21_1g_model_db": 20 * np.log10(abs(model_s21)),
        "s21_1g_transistor_db": 20 * np.log10(abs(transistor_s21)),
        "bw_model_ghz": sparam.flat_bandwidth(model_frequency, sparam.db(m21)) / 1e9,
        "bw_transistor_ghz": transistor["bw_3db_ghz"],
        "im3_slope": slope,
        "iip3_compression_fit_dbm": steps["iip3_fit_dbm"],
        "a1": a1,
        "a3": a3,
        "rin_ohm": input_port.resistance,
        "cin_ff": input_port.capacitance * 1e15,
        "rout_ohm": output_port.resistance,
        "cout_ff": output_port.capacitance * 1e15,
        "fp1_ghz": poles[0] / 1e9,
        "fp2_ghz": poles[1] / 1e9,
    }


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv, "benches/model.py")


if __name__ == "__main__":
    raise SystemExit(main())
