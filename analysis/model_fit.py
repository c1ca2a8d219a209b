from dataclasses import dataclass

import numpy as np

from .report import MeasurementError

Z0 = 50.0
FIT_LOW = 50e6
FIT_HIGH = 3e9
NORMAL = 2 * np.pi * 1e9
ITERATIONS = 40
CONVERGED = 1e-9


@dataclass
class Port:
    resistance: float
    capacitance: float

    def impedance(self, frequency):
        return 1 / (1 / self.resistance + 2j * np.pi * np.asarray(frequency) * self.capacitance)


def band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if len(frequency) != len(values):
        raise MeasurementError("frequency and response differ in length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasurementError("frequency or response is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise strictly")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than 4 points from {low:g} Hz to {high:g} Hz")
    return frequency[inside], values[inside]


def at_frequency(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    values = np.asarray(values)
    points = np.log10(frequency)
    return complex(
        np.interp(np.log10(at), points, values.real) + 1j * np.interp(np.log10(at), points, values.imag)
    )


# PORTS
def port_fit(frequency, reflection, low=FIT_LOW, high=FIT_HIGH, z0=Z0):
    frequency, reflection = band(frequency, reflection, low, high)
    if np.any(np.abs(1 + reflection) < 1e-9):
        raise MeasurementError("a port reflects as a short circuit")
    admittance = (1 - reflection) / (1 + reflection) / z0
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega**2))
    if conductance <= 0:
        raise MeasurementError(f"port conductance fits to {conductance:g} S")
    if capacitance < 0:
        raise MeasurementError(
            f"port fits to a negative capacitance ({capacitance:g} F), it is inductive"
        )
    return Port(1 / conductance, capacitance)


def reflection(port, frequency, z0=Z0):
    impedance = port.impedance(frequency)
    return (impedance - z0) / (impedance + z0)


def transfer_factor(input_port, output_port, frequency, z0=Z0):
    # S21 for a transconductance of 1 S between the two ports
    zin = input_port.impedance(frequency)
    zout = output_port.impedance(frequency)
    return 2 * zin / (zin + z0) * zout * z0 / (zout + z0)


# POLES
def pole_fit(frequency, s21, input_port, output_port, poles=2, low=FIT_LOW, high=FIT_HIGH, z0=Z0):
    frequency, s21 = band(frequency, s21, low, high)
    response = s21 / transfer_factor(input_port, output_port, frequency, z0)
    variable = 1j * 2 * np.pi * frequency / NORMAL

    # Sanathanan-Koerner iteration on a1 / (1 + c1 s + ... + cn s^n). Each pass
    # weights the linearised error by the last denominator, so the fixed point
    # minimises the true error of the response rather than the error times D.
    denominator = np.ones(len(frequency), dtype=complex)
    previous = None
    for _ in range(ITERATIONS):
        columns = [1 / denominator] + [
            -response * variable**order / denominator for order in range(1, poles + 1)
        ]
        matrix = np.column_stack(columns)
        target = response / denominator
        solution, *_ = np.linalg.lstsq(
            np.vstack([matrix.real, matrix.imag]),
            np.concatenate([target.real, target.imag]),
            rcond=None,
        )
        coefficients = np.concatenate([[1.0], solution[1:]])
        denominator = np.polyval(coefficients[::-1], variable)
        if previous is not None and np.max(np.abs(solution - previous)) <= CONVERGED * np.max(
            np.abs(solution)
        ):
            break
        previous = solution
    else:
        raise MeasurementError(f"pole fit does not settle in {ITERATIONS} passes")

    roots = np.roots(coefficients[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
        raise MeasurementError(f"poles fit as a complex pair ({roots * NORMAL / 2 / np.pi} Hz)")
    if np.any(roots.real >= 0):
        raise MeasurementError(f"a pole fits in the right half-plane ({roots * NORMAL / 2 / np.pi} Hz)")
    pole_frequencies = np.sort(-roots.real * NORMAL / (2 * np.pi))
    return float(solution[0]), [float(pole) for pole in pole_frequencies]


def pole_response(frequency, pole_frequencies):
    response = np.ones(len(np.asarray(frequency)), dtype=complex)
    for pole in pole_frequencies:
        response = response / (1 + 1j * np.asarray(frequency) / pole)
    return response


# THIRD-ORDER TERM
def third_order_term(a1, gain_a1, gain_a3, input_port, f0, z0=Z0):
    # gain_a1 and gain_a3 relate the load amplitude to the matched source
    # amplitude (half the open-circuit one). The input node carries k times that
    # amplitude, so the cubic of the transconductance scales by 1 / k^2.
    if gain_a1 <= 0:
        raise MeasurementError(f"linear gain of the compression fit is {gain_a1:g}")
    if gain_a3 == 0:
        raise MeasurementError("third-order term of the compression fit is zero")
    zin = input_port.impedance(f0)
    k = abs(2 * zin / (zin + z0))
    return float(a1 * gain_a3 / gain_a1 / k**2)


def db_error(model, reference):
    return float(abs(20 * np.log10(abs(model)) - 20 * np.log10(abs(reference))))
