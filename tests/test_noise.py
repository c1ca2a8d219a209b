import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis import noise
from analysis.report import MeasurementError
from analysis.wrdata import read_wrdata, write_wrdata
from printed import figures_of

CASES = Path(__file__).parent / "cases"
SOURCE_NOISE = np.sqrt(4 * 1.380649e-23 * 290 * 50)  # V/sqrt(Hz) of 50 ohm at 290 K


def test_noise_figure_hand_values():
    assert noise.noise_figure_db(SOURCE_NOISE, 50) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise.noise_figure_db(SOURCE_NOISE, 100) == pytest.approx(10 * np.log10(1.5), abs=1e-9)
    assert noise.noise_figure_db(0.0, 50) == 0


def test_instance_groups():
    assert noise.instance_group("m.x1.xm3.msky130_fd_pr__nfet_01v8") == "x1.xm3"
    assert noise.instance_group("r.x1.xr1.rsky130_fd_pr__res_generic_po") == "x1.xr1"
    assert noise.instance_group("rload") == "rload"
    assert noise.instance_group("m.x1.xstage1.xu17.xm.msky130_fd_pr__nfet_01v8") == "x1.xstage1.slices.xm"
    assert noise.instance_group("r.x1.xstage2.xu3.xr.rsky130_fd_pr__res_generic_po") == "x1.xstage2.slices.xr"
    assert noise.instance_group("m.x1.xstage1.xref.xm.msky130_fd_pr__nfet_01v8") == "x1.xstage1.xref.xm"
    assert noise.sanitise("x1.XM3") == "x1_xm3"


def test_device_totals_skip_sub_parts():
    table = read_wrdata(CASES / "noise_amplifier.txt")
    totals = noise.device_totals(table)
    assert sorted(totals) == [
        "m.x1.xm3.msky130_fd_pr__nfet_01v8",
        "r.x1.xr1.rsky130_fd_pr__res_generic_po",
        "rbias",
        "rload",
    ]


def test_sub_parts_counted_twice_fail():
    table = read_wrdata(CASES / "noise_amplifier.txt")
    every = {
        name: values for name, values in table.items()
        if name.startswith("onoise") and name != "onoise_spectrum"
    }
    with pytest.raises(MeasurementError, match="add up"):
        noise.noise_figures(
            table["frequency"], table["inoise_spectrum"], table["onoise_spectrum"],
            every, 50, "rload",
        )


def test_ngspice_case(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "noise_amplifier.txt", tmp_path / "noise.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert list(figures) == [
        "nf_1g_db", "contrib_x1_xr1_pct", "contrib_x1_xm3_pct", "contrib_rbias_pct",
        "contrib_load_pct",
    ]

    table = read_wrdata(CASES / "noise_amplifier.txt")
    output = table["onoise_spectrum"][0] ** 2
    added = table["inoise_spectrum"][0] ** 2 / SOURCE_NOISE**2
    assert figures["nf_1g_db"] == pytest.approx(10 * np.log10(1 + added), abs=1e-4)
    assert figures["contrib_load_pct"] == pytest.approx(
        100 * table["onoise_rload"][0] ** 2 / output, abs=1e-4
    )
    transistor = "onoise.m.x1.xm3.msky130_fd_pr__nfet_01v8"
    assert figures["contrib_x1_xm3_pct"] == pytest.approx(
        100 * table[transistor][0] ** 2 / output, abs=1e-4
    )
    assert sum(value for name, value in figures.items() if name.startswith("contrib")) == (
        pytest.approx(100, abs=0.1)
    )


def test_load_named_by_argument(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "noise_amplifier.txt", tmp_path / "noise.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--load", "rbias"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["contrib_rload_pct"] > 70
    assert figures["contrib_load_pct"] < 0.01
    assert "contrib_rbias_pct" not in figures


def synthetic(shares):
    # output-referred densities whose squares hold the given shares of 1e-18 V^2/Hz
    devices = {name: np.array([np.sqrt(share / 100 * 1e-18)]) for name, share in shares.items()}
    return np.array([1e9]), np.array([SOURCE_NOISE]), np.array([1e-9]), devices


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_ranking_in_both_orders(first, second):
    shares = {
        "m.x1.xm1.msky130_fd_pr__nfet_01v8": first,
        "m.x1.xm2.msky130_fd_pr__nfet_01v8": second,
        "r.x1.xm2.rpar": 5.0,  # same instance as xm2
        "rload": 100 - first - second - 5.0,
    }
    figures = noise.noise_figures(*synthetic(shares), 50, "rload")
    assert figures["nf_1g_db"] == pytest.approx(10 * np.log10(2))
    assert figures["contrib_x1_xm1_pct"] == pytest.approx(first)
    assert figures["contrib_x1_xm2_pct"] == pytest.approx(second + 5)
    names = [name for name in figures if name.startswith("contrib")]
    expected = ["contrib_x1_xm1_pct", "contrib_x1_xm2_pct"]
    if second + 5 > first:
        expected.reverse()
    assert names == expected + ["contrib_load_pct"]


def test_top_six_only():
    shares = {f"m.x1.xm{index}.mnfet": float(index) for index in range(1, 9)}
    shares["rload"] = 100 - sum(shares.values())
    figures = noise.noise_figures(*synthetic(shares), 50, "rload")
    names = [name for name in figures if name.startswith("contrib")]
    assert names == [f"contrib_x1_xm{index}_pct" for index in range(8, 2, -1)] + ["contrib_load_pct"]


def test_missing_spot_frequency_fails():
    frequency, input_density, output_density, devices = synthetic({"rload": 100.0})
    with pytest.raises(MeasurementError, match="misses"):
        noise.noise_figures(frequency * 2, input_density, output_density, devices, 50, "rload")


def test_spot_within_a_sweep_is_interpolated():
    frequency = np.array([5e8, 2e9])
    flat = np.array([1e-9, 1e-9])
    figures = noise.noise_figures(frequency, flat * 0, flat, {"rload": flat}, 50, "rload")
    assert figures["contrib_load_pct"] == pytest.approx(100)


def test_main_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1
    write_wrdata(tmp_path / "noise.txt", "frequency", [1e9], {"inoise_spectrum": [1e-9]})
    assert noise.main([]) == 1
    text = (CASES / "noise_amplifier.txt").read_text().replace("3.35112184e-08", "nan")
    (tmp_path / "noise.txt").write_text(text)
    assert noise.main([]) == 1
    assert capsys.readouterr().out == ""


def test_spot_names():
    assert noise.spot_name(1e8) == "nf_100m_db"
    assert noise.spot_name(1e9) == "nf_1g_db"
    assert noise.spot_name(2.5e9) == "nf_2p5g_db"
    assert noise.spot_name(5e7) == "nf_50m_db"


@pytest.mark.parametrize("low, high", [(2.0, 1.0), (1.0, 2.0)])
def test_second_spot_in_both_orders(low, high):
    # input-referred noise powers of low and high times the source's at 100 MHz and 1 GHz
    frequency = np.array([1e8, 1e9])
    input_density = SOURCE_NOISE * np.sqrt(np.array([low, high]))
    flat = np.array([1e-9, 1e-9])
    figures = noise.noise_figures(
        frequency, input_density, flat, {"rload": flat}, 50, "rload", also=[1e8]
    )
    assert figures["nf_100m_db"] == pytest.approx(10 * np.log10(1 + low))
    assert figures["nf_1g_db"] == pytest.approx(10 * np.log10(1 + high))


def test_second_spot_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="misses"):
        noise.noise_figures(*synthetic({"rload": 100.0}), 50, "rload", also=[1e8])


def test_second_spot_from_the_command_line(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "noise_amplifier.txt", tmp_path / "noise.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--also", "1e8"]) == 1
    assert "misses" in capsys.readouterr().err
