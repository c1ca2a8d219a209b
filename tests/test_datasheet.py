import pytest

from analysis import datasheet
from analysis.report import MeasurementError

ROWS = (("sparam", "s21_500m_db", "S21 at 500 MHz", "dB", 2),)
TESTS = (("testmode", "stage1_err_pct", "stage 1 replica error", "%"),)


def run_folder(tmp_path, bench, where, text, log="run.log"):
    folder = tmp_path / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def corners(tmp_path, values):
    for corner, value in zip(datasheet.CORNERS, values):
        run_folder(tmp_path, "sparam", corner, f"Doing analysis\ns21_500m_db = {value}\n", "post.log")
        run_folder(tmp_path, "sparam", corner, "ngspice noise\nidd  =  -1.2e-02 at=  2e-06\n")


def test_corner_values_least_and_greatest_in_both_orders(tmp_path):
    corners(tmp_path, [12.0, 11.5, 13.25, 12.5, 12.25])
    (line,) = datasheet.corner_table(tmp_path, rows=ROWS)
    assert line["values"] == ["12.00", "11.50", "13.25", "12.50", "12.25"]
    assert (line["least"], line["greatest"]) == ("11.50", "13.25")
    assert line["from"] == "extracted"
    corners(tmp_path, [13.25, 12.5, 11.5, 12.0, 12.25])
    (line,) = datasheet.corner_table(tmp_path, rows=ROWS, sources={"sparam": "model"})
    assert (line["least"], line["greatest"], line["from"]) == ("11.50", "13.25", "model")


def test_sample_statistics_known_answer():
    # Mean 2, sample deviation 1, worst 3, in either order
    assert datasheet.sample_statistics([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0, 3.0))
    assert datasheet.sample_statistics([3.0, 2.0, 1.0]) == pytest.approx((2.0, 1.0, 3.0))
    with pytest.raises(MeasurementError):
        datasheet.sample_statistics([1.0])


def test_test_table_over_samples(tmp_path):
    for corner in datasheet.CORNERS:
        for index in range(1, 4):
            run_folder(tmp_path, "testmode", f"{corner}_sample_{index}", f"stage1_err_pct = {index * 2}\n")
    lines = datasheet.test_table(tmp_path, rows=TESTS, samples=3)
    assert len(lines) == 5
    assert (lines[0]["mean"], lines[0]["deviation"], lines[0]["worst"]) == ("4.00", "2.00", "6.00")


def test_missing_run_figure_and_garbled_value_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no run of sparam"):
        datasheet.corner_table(tmp_path, rows=ROWS)
    corners(tmp_path, [12.0, 11.5, 13.25, 12.5, 12.25])
    run_folder(tmp_path, "sparam", "ss_hot", "bw_3db_ghz = 1.9\n", "post.log")
    with pytest.raises(MeasurementError, match="printed no s21_500m_db"):
        datasheet.corner_table(tmp_path, rows=ROWS)
    run_folder(tmp_path, "sparam", "ss_hot", "s21_500m_db = 1.2.3\n", "post.log")
    with pytest.raises(MeasurementError, match="is not a number"):
        datasheet.corner_table(tmp_path, rows=ROWS)
    run_folder(tmp_path, "sparam", "ss_hot", "s21_500m_db = 12\ns21_500m_db = 13\n", "post.log")
    with pytest.raises(MeasurementError, match="twice"):
        datasheet.corner_table(tmp_path, rows=ROWS)


def test_template_needs_its_marker(tmp_path):
    template = tmp_path / "datasheet.in.md"
    template.write_text("# neeband\n")
    with pytest.raises(MeasurementError, match="needs one"):
        datasheet.write(template, tmp_path, tmp_path / "out.md", "a run")
    assert datasheet.main([str(tmp_path), str(tmp_path / "absent.md"), str(tmp_path / "out.md"), "--run", "x"]) == 1


def test_command_bench_log_is_read(tmp_path):
    run_folder(tmp_path, "model", "tt", "fitting\niip3_dbm = -6.5\n", "command.log")
    assert datasheet.read_figures(tmp_path / "model" / "tt") == {"iip3_dbm": -6.5}


def test_schematic_lines_come_from_each_bench_folder(tmp_path):
    rows = ROWS + (("model", "iip3_dbm", "IIP3", "dBm", 1),)
    for corner, value in zip(datasheet.CORNERS, [13.0, 12.5, 14.0, 13.5, 12.0]):
        run_folder(tmp_path / "sparam" / "spec", "sparam", corner, f"s21_500m_db = {value}\n", "post.log")
    (line,) = datasheet.schematic_table(tmp_path, rows=rows)
    assert line["values"] == ["13.00", "12.50", "14.00", "13.50", "12.00"]
    assert (line["least"], line["greatest"], line["from"]) == ("12.00", "14.00", "schematic")
    with pytest.raises(MeasurementError, match="no schematic runs"):
        datasheet.schematic_table(tmp_path / "absent", rows=rows)


@pytest.mark.parametrize("cold, hot, change", [(4.0, 3.6, "-10.0"), (3.6, 4.0, "+11.1")])
def test_temperature_change_in_both_orders(tmp_path, cold, hot, change):
    rows = (("power", "op_gm1_ms", "gm", "mS", 2),)
    for temperature, value in zip(datasheet.TEMPERATURES, [cold, 3.8, hot]):
        run_folder(tmp_path, "power", f"tt_temp_{float(temperature)}", f"op_gm1_ms = {value}\n")
    (line,) = datasheet.temperature_table(tmp_path, rows=rows)
    assert line["values"] == [f"{cold:.2f}", "3.80", f"{hot:.2f}"]
    assert line["change"] == change


def test_temperature_run_missing_fails(tmp_path):
    run_folder(tmp_path, "power", "tt_temp_-40.0", "op_gm1_ms = 4\n")
    with pytest.raises(MeasurementError, match="no run of power at tt_temp_27.0"):
        datasheet.temperature_table(tmp_path, rows=(("power", "op_gm1_ms", "gm", "mS", 2),))


def test_markdown_puts_each_schematic_line_under_its_extracted_one():
    extracted = [{"label": "S21", "unit": "dB", "values": ["12"] * 5, "least": "12", "greatest": "12", "from": "extracted"},
                 {"label": "IIP3", "unit": "dBm", "values": ["-6"] * 5, "least": "-6", "greatest": "-6", "from": "model"}]
    schematic = [dict(extracted[0], values=["13"] * 5, **{"from": "schematic"})]
    text = datasheet.markdown(extracted, [], "run A", schematic=(schematic, "run B"))
    rows = [line for line in text.splitlines() if line.startswith("| S21") or line.startswith("| IIP3")]
    assert [row.split("|")[-2].strip() for row in rows] == ["extracted", "schematic", "model"]
    assert "schematic from run B" in text
