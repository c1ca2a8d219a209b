import argparse
import math
import re
import sys
from pathlib import Path

from .report import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURES = (-40, 27, 85)
SAMPLES = 30
FIGURE_LINE = re.compile(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")

# FIGURES OVER THE CORNERS
# bench, figure, label, unit, decimals
CORNER_ROWS = (
    ("sparam", "s21_500m_db", "S21 at 500 MHz", "dB", 2),
    ("sparam", "bw_3db_ghz", "-3 dB bandwidth", "GHz", 2),
    ("sparam", "s11_max_db", "largest S11, 50 MHz to 1.5 GHz", "dB", 2),
    ("sparam", "s22_max_db", "largest S22, 50 MHz to 1.5 GHz", "dB", 2),
    ("sparam", "k_min", "smallest Rollett K, 1 MHz to 10 GHz", "", 2),
    ("noise", "nf_1g_db", "NF at 1 GHz", "dB", 2),
    ("noise", "nf_100m_db", "NF at 100 MHz", "dB", 2),
    ("compression", "ip1db_dbm", "input P1dB at 1 GHz", "dBm", 1),
    ("model", "iip3_dbm", "IIP3 at 1 GHz, two tones", "dBm", 1),
    ("model", "s21_err_db", "model S21 against the transistors' at 1 GHz", "dB", 3),
    ("power", "total_mw", "supply power, normal mode", "mW", 1),
    ("func", "gain_db", "gain of a 500 MHz tone after power-up from 0 V", "dB", 2),
    ("startup", "iref_ratio", "bias after start-up over operating point", "", 3),
    ("startup", "leak_pct", "start-up current left", "%", 3),
    ("power", "op_d1_v", "D1, stage 1 drain", "V", 3),
    ("power", "op_d2_v", "RFOUT, stage 2 drain", "V", 3),
    ("power", "op_id1_ma", "stage 1 current", "mA", 2),
    ("power", "op_id2_ma", "stage 2 current", "mA", 2),
    ("power", "op_gm1_ms", "gm of one stage 1 slice", "mS", 2),
    ("power", "op_gds1_ms", "gds of one stage 1 slice", "mS", 3),
    ("power", "op_gm2_ms", "gm of one stage 2 slice", "mS", 2),
    ("power", "op_gds2_ms", "gds of one stage 2 slice", "mS", 3),
    ("power", "op_m1_vds_margin_v", "M1 VDS - VDSAT", "V", 2),
    ("power", "op_m2_vds_margin_v", "M2 VDS - VDSAT", "V", 2),
)

# Benches that make schematic does not run
SCHEMATIC_SKIPS = ("model",)

# SLICE FIGURES AGAINST TEMPERATURE AT TT
TEMPERATURE_FIGURES = ("op_gm1_ms", "op_gm2_ms", "op_id1_ma", "op_id2_ma", "op_d1_v")
TEMPERATURE_ROWS = tuple(next(row for row in CORNER_ROWS if row[1] == name) for name in TEMPERATURE_FIGURES)

# TEST-MODE FIGURES OVER THE MISMATCH SAMPLES
TEST_ROWS = (
    ("testmode", "stage1_err_pct", "stage 1 replica error", "%"),
    ("testmode", "stage2_err_pct", "stage 2 replica error", "%"),
)


def read_figures(folder):
    """Figures printed as "name = number" in the run and post logs of one run."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder}: no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                continue
            name, text = match.groups()
            if not NUMBER.fullmatch(text):
                raise MeasurementError(f"{log}: {name} = {text} is not a number")
            value = float(text)
            if name in figures and figures[name] != value:
                raise MeasurementError(f"{log}: {name} printed twice with different values")
            figures[name] = value
    return figures


def figure(spec, bench, name, where):
    folder = Path(spec) / bench / where
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of {bench} at {where}")
    figures = read_figures(folder)
    if name not in figures:
        raise MeasurementError(f"{folder}: {bench} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"{folder}: {name} is not finite")
    return value


def corner_table(spec, rows=CORNER_ROWS, corners=CORNERS, sources=None):
    """One line for each figure: the value at each corner, the least and the
    greatest, and where it comes from."""
    sources = sources or {}
    lines = []
    for bench, name, label, unit, decimals in rows:
        values = [figure(spec, bench, name, corner) for corner in corners]
        cells = [f"{value:.{decimals}f}" for value in values]
        lines.append({
            "label": label,
            "unit": unit,
            "values": cells,
            "least": f"{min(values):.{decimals}f}",
            "greatest": f"{max(values):.{decimals}f}",
            "from": sources.get(bench, "extracted"),
        })
    return lines


def schematic_table(root, rows=CORNER_ROWS, corners=CORNERS):
    """The same lines from the schematic runs of make schematic, which keep one
    folder for each bench (ROOT/BENCH/spec/BENCH/CORNER). Benches that
    make schematic does not run are left out."""
    root = Path(root)
    if not root.is_dir():
        raise MeasurementError(f"{root}: no schematic runs")
    lines = []
    for row in rows:
        if row[0] in SCHEMATIC_SKIPS:
            continue
        (line,) = corner_table(root / row[0] / "spec", rows=(row,), corners=corners)
        line["from"] = "schematic"
        lines.append(line)
    return lines


def temperature_table(spec, rows=TEMPERATURE_ROWS, corner="tt", temperatures=TEMPERATURES):
    """Figures of one corner run at several temperatures (signoff sim --at temp=...)."""
    lines = []
    for bench, name, label, unit, decimals in rows:
        values = [figure(spec, bench, name, f"{corner}_temp_{float(temperature)}") for temperature in temperatures]
        change = 100 * (values[-1] - values[0]) / values[0]
        lines.append({
            "label": label, "unit": unit,
            "values": [f"{value:.{decimals}f}" for value in values],
            "change": f"{change:+.1f}",
        })
    return lines


def sample_statistics(values):
    if len(values) < 2:
        raise MeasurementError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, deviation, max(values)


def test_table(spec, rows=TEST_ROWS, corners=CORNERS, samples=SAMPLES):
    lines = []
    for bench, name, label, unit in rows:
        for corner in corners:
            values = [
                figure(spec, bench, name, f"{corner}_sample_{index}")
                for index in range(1, samples + 1)
            ]
            mean, deviation, worst = sample_statistics(values)
            lines.append({
                "label": label, "unit": unit, "corner": corner,
                "mean": f"{mean:.2f}", "deviation": f"{deviation:.2f}", "worst": f"{worst:.2f}",
            })
    return lines


def markdown(corner_lines, test_lines, run_name, corners=CORNERS, schematic=None, temperature=None):
    out = [
        f"Figures over the {len(corners)} locked corners, extracted and model from {run_name}"
        + (f", schematic from {schematic[1]}" if schematic else "") + ".",
        "",
        "| figure | unit | " + " | ".join(corners) + " | least | greatest | from |",
        "|---|---|" + "---|" * len(corners) + "---|---|---|",
    ]
    lines = list(corner_lines)
    if schematic:
        # each schematic line right under its extracted one
        by_label = {line["label"]: line for line in schematic[0]}
        lines = [one for line in corner_lines for one in (line, by_label.get(line["label"])) if one]
    for line in lines:
        out.append(
            f"| {line['label']} | {line['unit']} | " + " | ".join(line["values"])
            + f" | {line['least']} | {line['greatest']} | {line['from']} |"
        )
    out += [
        "",
        f"Test-mode errors over {SAMPLES} mismatch samples at each corner, from the same run"
        " (|20 x replica current - stage current| / stage current, tester pad at 0.9 V), extracted.",
        "",
        "| figure | corner | mean (%) | standard deviation (%) | worst (%) |",
        "|---|---|---|---|---|",
    ]
    for line in test_lines:
        out.append(
            f"| {line['label']} | {line['corner']} | {line['mean']} | {line['deviation']} | {line['worst']} |"
        )
    if temperature:
        lines, name = temperature
        out += [
            "",
            f"Slice figures against temperature at tt (1.8 V), extracted, from {name}.",
            "",
            "| figure | unit | " + " | ".join(f"{value} C" for value in TEMPERATURES) + " | change, -40 to 85 C (%) |",
            "|---|---|" + "---|" * len(TEMPERATURES) + "---|",
        ]
        for line in lines:
            out.append(f"| {line['label']} | {line['unit']} | " + " | ".join(line["values"]) + f" | {line['change']} |")
    return "\n".join(out) + "\n"


MARKER = "<!-- tables -->"


def write(template, spec, out, run_name, schematic=None, temperature=None):
    """schematic and temperature are (folder, run name) pairs, or None."""
    template = Path(template)
    if not template.is_file():
        raise MeasurementError(f"{template}: missing")
    text = template.read_text()
    if text.count(MARKER) != 1:
        raise MeasurementError(f"{template}: needs one {MARKER} line")
    sources = {"model": "model"}
    tables = markdown(
        corner_table(spec, sources=sources), test_table(spec), run_name,
        schematic=schematic and (schematic_table(schematic[0]), schematic[1]),
        temperature=temperature and (temperature_table(temperature[0]), temperature[1]),
    )
    banner = f"<!-- Generated by analysis/datasheet.py from {template.name} (make datasheet). Edit the template, not this file. -->\n\n"
    Path(out).write_text(banner + text.replace(MARKER, tables.rstrip("\n")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="analysis.datasheet")
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("template")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--schematic", nargs=2, metavar=("FOLDER", "RUN"),
                        help="the folder of make schematic and its run's name")
    parser.add_argument("--temperature", nargs=2, metavar=("SPEC", "RUN"),
                        help="the spec folder of make gm-temperature and its run's name")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        write(args.template, args.spec, args.out, args.run, args.schematic, args.temperature)
    except MeasurementError as error:
        print(f"analysis.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
