import numpy as np
import pytest

from analysis import compression, model_fit
from analysis.report import MeasurementError

GRID = np.logspace(6, 10, 161)
RIN, CIN = 75.0, 0.6e-12
ROUT, COUT = 90.0, 0.3e-12


def port_impedance(resistance, capacitance, frequency=GRID):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def amplifier(a1, poles, frequency=GRID):
    # Unilateral amplifier between 50-ohm ports, written out by hand
    zin = port_impedance(RIN, CIN, frequency)
    zout = port_impedance(ROUT, COUT, frequency)
    response = a1 * np.ones(len(frequency), dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    s11 = (zin - 50) / (zin + 50)
    s22 = (zout - 50) / (zout + 50)
    vin = zin / (zin + 50)  # per volt of port EMF
    s21 = 2 * vin * response * zout * 50 / (zout + 50)
    return s11, s21, s22


def fitted_ports(s11, s22):
    return model_fit.port_fit(GRID, s11), model_fit.port_fit(GRID, s22)


def test_ports_from_reflection():
    s11, _, s22 = amplifier(0.1, [2e9])
    input_port, output_port = fitted_ports(s11, s22)
    assert input_port.resistance == pytest.approx(RIN, rel=1e-9)
    assert input_port.capacitance == pytest.approx(CIN, rel=1e-9)
    assert output_port.resistance == pytest.approx(ROUT, rel=1e-9)
    assert output_port.capacitance == pytest.approx(COUT, rel=1e-9)


def test_one_pole_known_answer():
    s11, s21, s22 = amplifier(0.12, [2.2e9])
    a1, poles = model_fit.pole_fit(GRID, s21, *fitted_ports(s11, s22), poles=1)
    assert a1 == pytest.approx(0.12, rel=1e-6)
    assert poles == [pytest.approx(2.2e9, rel=1e-6)]
    # |S21| at low frequency: 2 x 75/125 x 0.12 x (90 || 50)
    assert abs(s21[0]) == pytest.approx(2 * 0.6 * 0.12 * 4500 / 140, rel=1e-3)


def test_inverting_amplifier_keeps_its_sign():
    s11, s21, s22 = amplifier(-0.08, [3e9])
    a1, poles = model_fit.pole_fit(GRID, s21, *fitted_ports(s11, s22), poles=1)
    assert a1 == pytest.approx(-0.08, rel=1e-6)
    assert poles == [pytest.approx(3e9, rel=1e-6)]


@pytest.mark.parametrize("given", [[1.8e9, 9e9], [9e9, 1.8e9]])
def test_two_poles_in_either_order(given):
    s11, s21, s22 = amplifier(0.1, given)
    a1, poles = model_fit.pole_fit(GRID, s21, *fitted_ports(s11, s22))
    assert a1 == pytest.approx(0.1, rel=1e-6)
    assert poles == [pytest.approx(1.8e9, rel=1e-6), pytest.approx(9e9, rel=1e-6)]


def test_resonance_fails():
    s11, s21, s22 = amplifier(0.1, [])
    shape = 1j * GRID / 2e9
    s21 = s21 / (1 + shape / 2 + shape**2)
    with pytest.raises(MeasurementError, match="complex pair"):
        model_fit.pole_fit(GRID, s21, *fitted_ports(s11, s22))


def test_inductive_port_fails():
    impedance = 60 + 2j * np.pi * GRID * 5e-9
    with pytest.raises(MeasurementError, match="inductive"):
        model_fit.port_fit(GRID, (impedance - 50) / (impedance + 50))


def test_missing_or_garbled_response_fails():
    s11, s21, s22 = amplifier(0.1, [2e9])
    ports = fitted_ports(s11, s22)
    garbled = s21.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        model_fit.pole_fit(GRID, garbled, *ports)
    with pytest.raises(MeasurementError, match="length"):
        model_fit.pole_fit(GRID, s21[:-1], *ports)
    with pytest.raises(MeasurementError, match="fewer than 4"):
        model_fit.port_fit(GRID[:40], s11[:40])


@pytest.mark.parametrize("capacitance", [0.0, 0.8e-12])
def test_third_order_term_from_steps(capacitance):
    # Matched amplitudes m drive the input node with k m, and the load sees
    # R |a1 x + 3/4 a3 x^3| at the fundamental.
    a1, a3 = 0.1, -3.0
    input_port = model_fit.Port(RIN, capacitance)
    zin = input_port.impedance(1e9)
    k = abs(2 * zin / (zin + 50))
    matched = np.sqrt(2 * 50 * 10 ** (np.array([-36, -30, -26, -22, -18, -14]) / 10) / 1e3)
    node = k * matched
    load = 30 * np.abs(a1 * node + 0.75 * a3 * node**3)
    gain_a1, gain_a3 = compression.third_order_fit(matched, load)
    assert model_fit.third_order_term(a1, gain_a1, gain_a3, input_port, 1e9) == pytest.approx(a3, rel=1e-9)


def test_third_order_term_needs_gain():
    with pytest.raises(MeasurementError, match="linear gain"):
        model_fit.third_order_term(0.1, 0.0, -100.0, model_fit.Port(RIN, 0.0), 1e9)
    with pytest.raises(MeasurementError, match="zero"):
        model_fit.third_order_term(0.1, 3.0, 0.0, model_fit.Port(RIN, 0.0), 1e9)


def test_error_in_db_either_way():
    assert model_fit.db_error(2.0, 1.0) == pytest.approx(20 * np.log10(2))
    assert model_fit.db_error(1.0, -2.0) == pytest.approx(20 * np.log10(2))


def test_value_at_frequency():
    s11, s21, s22 = amplifier(0.1, [2e9])
    assert model_fit.at_frequency(GRID, s21, 1e9) == pytest.approx(s21[120], rel=1e-12)
    with pytest.raises(MeasurementError, match="outside"):
        model_fit.at_frequency(GRID, s21, 20e9)
