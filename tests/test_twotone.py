import numpy as np
import pytest

from analysis import twotone
from analysis.report import MeasurementError
from analysis.wrdata import write_wrdata
from printed import figures_of

F1 = 1.000e9
F2 = 1.010e9
WINDOW = 100e-9
SETTLE = 20e-9
STEP = 5e-12
A1 = 4.0
A3 = -150.0


def open_circuit(level_dbm):
    return np.sqrt(8 * 50 * 10 ** (level_dbm / 10) / 1e3)


def exact_iip3_dbm(a1=A1, a3=A3):
    # Matched amplitude at which the extrapolated products reach the tones
    return 10 * np.log10((4 / 3) * abs(a1 / a3) / (2 * 50) * 1e3)


def record(level_dbm, a1=A1, a3=A3, lower_extra=0.0, upper_extra=0.0):
    time = np.arange(int(round((SETTLE + WINDOW) / STEP)) + 1) * STEP
    matched = open_circuit(level_dbm) / 2 * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))
    load = a1 * matched + a3 * matched**3 + 0.3
    # Start-up junk before the window, which must not be read
    load = load + np.where(time < SETTLE - STEP / 2, 0.05 * np.sin(2 * np.pi * 0.37e9 * time), 0.0)
    product = 0.75 * a3 * (open_circuit(level_dbm) / 2) ** 3
    load = load + lower_extra * product * np.cos(2 * np.pi * (2 * F1 - F2) * time - 0.7)
    load = load + upper_extra * product * np.cos(2 * np.pi * (2 * F2 - F1) * time + 1.4)
    return time, 2 * matched, load


def measured(level_dbm, **kwargs):
    time, source, load = record(level_dbm, **kwargs)
    return twotone.intermodulation(time, source, load, F1, F2, time[-1], WINDOW)


def test_known_cubic():
    result = measured(-40.0)
    assert result.pin_dbm == pytest.approx(-40.0, abs=1e-6)
    assert result.gain_db == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert result.iip3_dbm == pytest.approx(exact_iip3_dbm(), abs=0.01)
    product = 0.75 * abs(A3) * (open_circuit(-40.0) / 2) ** 3
    assert result.im3_dbm == pytest.approx(10 * np.log10(product**2 / 100 * 1e3), abs=1e-3)


def test_load_resistance_scales_output():
    time, source, load = record(-40.0)
    result = twotone.intermodulation(time, source, load, F1, F2, time[-1], WINDOW, rl=100.0)
    assert result.gain_db == pytest.approx(20 * np.log10(A1) - 10 * np.log10(2), abs=0.01)
    assert result.iip3_dbm == pytest.approx(exact_iip3_dbm(), abs=0.01)


@pytest.mark.parametrize("lower, upper", [(1.0, 0.0), (0.0, 1.0)])
def test_worse_side_in_either_order(lower, upper):
    # One product doubled, so that side's intercept falls by 3 dB
    result = measured(-40.0, lower_extra=lower, upper_extra=upper)
    assert result.iip3_dbm == pytest.approx(exact_iip3_dbm() - 10 * np.log10(2), abs=0.01)


def test_intercept_at_slope_of_three():
    levels = [measured(-30.0), measured(-40.0)]
    iip3, slope = twotone.intercept(levels)
    assert slope == pytest.approx(3.0, abs=0.01)
    assert iip3 == pytest.approx(measured(-40.0).iip3_dbm, abs=1e-9)


def test_numerical_floor_fails():
    floor = twotone.Intermodulation(pin_dbm=-40.0, gain_db=12.0, im3_dbm=-120.0, iip3_dbm=10.0)
    rising = twotone.Intermodulation(pin_dbm=-30.0, gain_db=12.0, im3_dbm=-110.0, iip3_dbm=0.0)
    with pytest.raises(MeasurementError, match="slope"):
        twotone.intercept([floor, rising])
    with pytest.raises(MeasurementError, match="two input levels"):
        twotone.intercept([floor])


def test_linear_record_fails():
    time, source, load = record(-40.0, a3=0.0)
    with pytest.raises(MeasurementError, match="third-order product"):
        twotone.intermodulation(time, source, load, F1, F2, time[-1], WINDOW)


@pytest.mark.parametrize("f2, window, message", [
    (1.003e9, WINDOW, "whole multiple"),
    (F2, 95e-9, "whole number"),
    (F1, WINDOW, "above"),
])
def test_bad_tones_or_window_fail(f2, window, message):
    time, source, load = record(-40.0)
    with pytest.raises(MeasurementError, match=message):
        twotone.intermodulation(time, source, load, F1, f2, time[-1], window)


def test_main_reads_records(tmp_path, monkeypatch, capsys):
    for name, level in (("low.txt", -40.0), ("high.txt", -30.0)):
        time, source, load = record(level)
        write_wrdata(tmp_path / name, "time", time, {"v(src)": source, "v(load)": load})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main(["high.txt", "low.txt"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["iip3_dbm"] == pytest.approx(exact_iip3_dbm(), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["pin_dbm_1"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["pin_dbm_2"] == pytest.approx(-30.0, abs=1e-3)


def test_main_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, source, load = record(-40.0)
    write_wrdata(tmp_path / "low.txt", "time", time, {"v(src)": source, "v(load)": load})
    assert twotone.main(["low.txt", "high.txt"]) == 1
    (tmp_path / "high.txt").write_text(" time v(src) v(load)\n 0 0.1\n")
    assert twotone.main(["low.txt", "high.txt"]) == 1
    write_wrdata(tmp_path / "high.txt", "time", time, {"v(src)": source, "v(out)": load})
    assert twotone.main(["low.txt", "high.txt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no vector v(load)" in captured.err


def line_record(first, second):
    time = np.arange(40001) * STEP
    signal = 0.1 * np.cos(2 * np.pi * F1 * time) + 0.001 * np.cos(2 * np.pi * (2 * F1 - F2) * time + 1.0)
    signal = signal + first * np.cos(2 * np.pi * 2e9 * time) + second * np.cos(2 * np.pi * 3e9 * time)
    return time, signal + 0.2


@pytest.mark.parametrize("first, second, where", [(1e-4, 1e-5, 2e9), (1e-5, 1e-4, 3e9)])
def test_spectrum_lines_and_floor(first, second, where):
    time, signal = line_record(first, second)
    frequency, power = twotone.spectrum(time, signal, 0.0, 200e-9)
    assert frequency[1] == pytest.approx(5e6)
    lines, floor_at, floor_dbm = twotone.spectral_lines(
        frequency, power, {"f1": F1, "im3": 2 * F1 - F2}, 5e9
    )
    assert lines["f1"] == pytest.approx(10 * np.log10(0.1**2 / 100 * 1e3), abs=1e-6)
    assert lines["im3"] == pytest.approx(10 * np.log10(0.001**2 / 100 * 1e3), abs=1e-6)
    assert floor_at == pytest.approx(where)
    assert floor_dbm == pytest.approx(10 * np.log10(1e-4**2 / 100 * 1e3), abs=1e-6)
    _, floor_at, _ = twotone.spectral_lines(frequency, power, {"f1": F1, "im3": 2 * F1 - F2}, 2.5e9)
    assert floor_at == pytest.approx(2e9)


def test_spectrum_bad_window_or_line_fails():
    time, signal = line_record(1e-4, 1e-5)
    with pytest.raises(MeasurementError, match="not covered"):
        twotone.spectrum(time, signal, 100e-9, 300e-9)
    frequency, power = twotone.spectrum(time, signal, 0.0, 200e-9)
    with pytest.raises(MeasurementError, match="between bins"):
        twotone.spectral_lines(frequency, power, {"f1": 1.0025e9}, 5e9)
    garbled = time.copy()
    garbled[100:] += STEP / 2
    with pytest.raises(MeasurementError, match="uniform"):
        twotone.spectrum(garbled, signal, 0.0, 200e-9)
