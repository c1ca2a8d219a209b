# Crossings of the ranges

Every bench was run once at four crossings of the supply, temperature and passive ranges that the locked corners leave out (`make crossings` on commit 5ccdc9f, on the extracted core with bias and testmux as schematics, 30 mismatch samples for the test rows). The compression run at ss_cold_hv stopped at a breakpoint of its source with "timestep too small" and gave no figure. It was run again once the bench's envelope had been moved into the B source (`signoff sim sweeps/crossings.toml compression --corner ss_cold_hv`, on the commit that carries `doc/crossings.md`), and that figure is given.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ss_hot_res_low | ss | 1.62 V | 85 C | low |
| ff_cold_res_high | ff | 1.98 V | -40 C | high |

| row | limit | ss_cold_hv | ff_hot_lv | ss_hot_res_low | ff_cold_res_high |
|---|---|---|---|---|---|
| S21 at 500 MHz (dB) | at least 11 | 12.67 | **10.16** | 11.27 | 12.66 |
| bandwidth (GHz) | at least 1.5 | 2.02 | 2.40 | 2.22 | 2.13 |
| largest S11 (dB) | at most -8 | -9.53 | -9.05 | -9.79 | -9.63 |
| largest S22 (dB) | at most -8 | -9.71 | -12.17 | -11.81 | -9.93 |
| smallest K | above 1 | 6.33 | 8.51 | 7.37 | 6.63 |
| NF at 1 GHz (dB) | at most 5.5 | 3.88 | **5.60** | **5.55** | 3.53 |
| input P1dB (dBm) | at least -22 | -19.03 | -13.66 | -15.83 | -18.67 |
| stage 1 replica error, worst of 30 (%) | at most 15 | **15.19** | **28.23** | **16.63** | **19.28** |
| stage 2 replica error, worst of 30 (%) | at most 15 | 11.73 | 11.23 | 10.17 | 13.60 |
| D1 in test mode, over 30 samples (V) | | 1.12 to 1.22 | 0.54 to 0.61 | 0.45 to 0.55 | 1.06 to 1.16 |
| power-up gain of a 500 MHz tone (dB) | at least 11 | 12.60 | **10.10** | 11.20 | 12.60 |
| start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| start-up current left (%) | at most 1 | 0.38 | 0.029 | 0.011 | 0.53 |
| M1 VDS - VDSAT (V) | at least 0.1 | 1.07 | 0.43 | 0.32 | 1.04 |
| M2 VDS - VDSAT (V) | at least 0.1 | 1.09 | 0.36 | 0.29 | 1.08 |
| stability, phase margin (deg) | at least 45 | 180 | 180 | 180 | 180 |

Figures in bold miss the specification's limit at that crossing. The locked corners meet every one of these rows, and the misses are listed in `signoff/pending`.

- The stage 1 replica error follows the drain offset. With its slices at L = 0.18 um for the noise figure, the replica moves by 0.3 to 0.6% for each 10 mV that D1 sits away from the pad (ss_hot and ff_cold of the locked corners). D1 spans 0.45 to 1.22 V over the crossings, against 0.63 to 1.06 V over the locked corners, so no single centre for D1 meets 15% at all four.
- At ff_hot_lv and ss_hot_res_low the low resistors lower RD, RL and the feedback resistors, and at 85 C gm falls, so S21 falls to 10.2 dB at ff_hot_lv and 11.3 dB at ss_hot_res_low, against 11.9 dB at least over the locked corners, and NF rises by 0.1 to 0.2 dB over ss_hot.
