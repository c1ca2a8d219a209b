import numpy as np

# SMALL-SIGNAL VALUES AT TT (one slice times 20, from the power bench's slice probes on the extracted core)
gm1, rs1, gds1 = 81.1e-3, 1.0, 1.62e-3
gm2, rs2, gds2 = 56.1e-3, 11.4, 1.61e-3
rd, rl = 120.0, 199.0
rf1, rf2, r0 = 155.0, 372.0, 50.0

# Degeneration raises each output resistance by (1 + gm RS).
g1 = gm1 / (1 + gm1 * rs1)
ro1 = (1 + gm1 * rs1) / gds1
ro2 = (1 + gm2 * rs2) / gds2


def node_voltages(inject, terminate_in=True, terminate_out=True):
    # Unknowns: RFIN, D1, S2, RFOUT. One ampere is injected at the named node.
    gin = 1 / r0 if terminate_in else 0.0
    gout = 1 / r0 if terminate_out else 0.0
    a = np.array([
        [1 / rf1 + gin, 0, -1 / rf1, 0],
        [g1, 1 / rd + 1 / ro1 + 1 / rf2, 0, -1 / rf2],
        [-1 / rf1, -gm2, gm2 + 1 / rs2 + 1 / rf1, 0],
        [0, gm2 - 1 / rf2, -gm2, 1 / rl + 1 / ro2 + 1 / rf2 + gout],
    ])
    b = np.zeros(4)
    b[{"in": 0, "out": 3}[inject]] = 1
    return np.linalg.solve(a, b)


zin = node_voltages("in", terminate_in=False)[0]
zout = node_voltages("out", terminate_out=False)[3]
s21 = 2 * node_voltages("in")[3] / r0
print(f"G1 = {g1 * 1e3:.1f} mS, ro1 = {ro1:.0f} ohm, ro2 = {ro2:.0f} ohm")
print(f"Zin = {zin:.1f} ohm, Zout = {zout:.1f} ohm, S21 = {20 * np.log10(abs(s21)):.1f} dB")
