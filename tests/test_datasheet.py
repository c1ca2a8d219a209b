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
    corners(tmp_path, [12.0, 11.5, 13.25, 12.5])
    (line,) = datasheet.corner_table(tmp_path, rows=ROWS)
    assert line["values"] == ["12.00", "11.50", "13.25", "12.50"]
    assert (line["least"], line["greatest"]) == ("11.50", "13.25")
    assert line["from"] == "extracted"
    corners(tmp_path, [13.25, 12.5, 11.5, 12.0])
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
    assert len(lines) == 4
    assert (lines[0]["mean"], lines[0]["deviation"], lines[0]["worst"]) == ("4.00", "2.00", "6.00")


def test_missing_run_figure_and_garbled_value_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no run of sparam"):
        datasheet.corner_table(tmp_path, rows=ROWS)
    corners(tmp_path, [12.0, 11.5, 13.25, 12.5])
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
