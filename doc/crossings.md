# Crossings of the ranges

Every bench was run once at three crossings of the supply, temperature and passive ranges that the locked corners leave out (`make crossings` on commit 2d0f5e8, on the extracted core with bias and testmux as schematics, 30 mismatch samples for the test rows). The fourth crossing of the earlier runs, ff at 1.62 V and 85 C with low passives, is now the locked corner ff_hot.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ss_hot_res_low | ss | 1.62 V | 85 C | low |
| ff_cold_res_high | ff | 1.98 V | -40 C | high |

| row | limit | ss_cold_hv | ss_hot_res_low | ff_cold_res_high |
|---|---|---|---|---|
| S21 at 500 MHz (dB) | at least 11 | 13.29 | 11.83 | 13.29 |
| bandwidth (GHz) | at least 1.5 | 1.87 | 2.05 | 1.90 |
| largest S11 (dB) | at most -8 | -9.60 | -9.70 | -9.57 |
| largest S22 (dB) | at most -8 | -10.27 | -12.39 | -10.69 |
| smallest K | above 1 | 5.79 | 6.70 | 5.70 |
| NF at 1 GHz (dB) | at most 5.5 | 3.79 | 5.38 | 3.69 |
| NF at 1 GHz, worst of 30 (dB) | at most 5.5 | 3.84 | 5.41 | 3.74 |
| input P1dB (dBm) | at least -22 | -19.82 | -16.44 | -19.69 |
| stage 1 replica error, worst of 30 (%) | at most 15 | 10.16 | 12.49 | 12.50 |
| stage 2 replica error, worst of 30 (%) | at most 15 | 11.65 | 11.62 | 13.79 |
| D1 in test mode, over 30 samples (V) | | 1.22 to 1.27 | 0.50 to 0.55 | 1.21 to 1.26 |
| power-up gain of a 500 MHz tone (dB) | at least 11 | 13.27 | 11.76 | 13.27 |
| start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| start-up current left (%) | at most 1 | 0.38 | 0.011 | 0.53 |
| M1 VDS - VDSAT (V) | at least 0.1 | 1.12 | 0.32 | 1.12 |
| M2 VDS - VDSAT (V) | at least 0.1 | 1.10 | 0.29 | 1.11 |
| stability, phase margin (deg) | at least 45 | 180 | 180 | 180 |

Every row is met at the three crossings. The power rows, which the specification sets at tt only, are left out; ss_hot_res_low draws 27.0 mW at 1.62 V, because its low resistors raise the bias.

- The stage 1 replica error follows the drain offset, about 0.3% for each 10 mV that D1 sits from the pad with the slices at 0.23 um. D1 spans 0.50 to 1.27 V over the crossings against 0.56 to 1.15 V over the locked corners, and the worst of 30 stays at 12.5% or under.
- At ss_hot_res_low the low resistors lower RD, RL and the feedback resistors, and at 85 C gm falls, so S21 falls to 11.8 dB against 12.1 dB at least over the locked corners, and NF sits 0.03 dB above ss_hot.
