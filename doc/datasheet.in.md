# neeband datasheet

Neeband is a 50-ohm wideband low-noise amplifier for the front end of a multistandard low-IF receiver, on SKY130. Two common-source stages with dual-loop resistive feedback give about 12 dB of gain from 50 MHz to beyond 1.8 GHz at every corner, with the input and output matched to 50 ohm by the global feedback resistor and the local shunt feedback of stage 2. A constant-gm beta multiplier with start-up biases both stages, so their gain holds over temperature. In test mode a tester reads, on one pad forced at 0.9 V, a 1:20 replica of either stage.

## Pins

| pin | function |
|---|---|
| RFIN | RF input, 50 ohm, at the DC level of the second stage's source (about 55 mV); needs a DC block |
| RFOUT | RF output, 50 ohm, near 0.9 V at typical; needs a DC block |
| TP | tester pad, forced at 0.9 V in test mode, high impedance in normal mode |
| TEST | high for test mode, pulled down inside |
| TSEL | low selects the stage 1 replica, high the stage 2 replica, pulled down inside |
| VDD, VSS | supply |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm, DC-blocked on the board |
| test pad | 0.9 V, forced by the tester |
| RF pin load | 100 fF on RFIN and on RFOUT for the pads, included in every figure |
| supply and ground | VDD and VSS ideal at the pins, with no decoupling inside the IP |

The package is not covered. Inductance in the VSS return lowers S11 and Rollett K, and with 1 nH of ground bond and 200 fF pads K falls below 1 at ff_cold.

The five corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high resistors and capacitors), ff_cold (ff, 1.98 V, -40 C, low resistors and capacitors) and ff_hot (ff, 1.62 V, 85 C, low resistors and capacitors), as locked for sign-off.

## Performance

The tables are written by `analysis/datasheet.py` (`make datasheet`) from the figures of the run that they name, and are not edited by hand. In the "from" column, extracted means the drawn core extracted by Magic with wire resistance and capacitance, with the bias and the test mux as schematics, and model means the Verilog-A model fitted at the same corner.

<!-- tables -->

The specification sets power at typical only. D1, the first stage's drain, sits at 0.906 V at typical, 6 mV above 0.9 V, which favours the stage 1 replica at ff_hot, its worst corner (see doc/design.md).

## Curves

S-parameters at the five corners, extracted, from the run named above:

![S-parameters over the corners](datasheet_sparam.png)

Gain against available input power at 1 GHz, from the stepped compression transient of the same run, extracted:

![gain against input power](datasheet_compression.png)

Noise figure against frequency, extracted, from the noise_sweep bench of sweeps/datasheet.toml, which `make datasheet` runs at each corner on the same commit:

![noise figure against frequency](datasheet_nf.png)

The drawn core:

![layout of the core](layout.png)

`make touchstone` writes the Touchstone file of each corner, build/touchstone/neeband_CORNER.s2p, for a receiver budget.
