# Model bins of the kit

The kit's continuous nfet_01v8 and pfet_01v8 models are binned in L at 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um and in finger width (W/NF) at 0.42, 0.55, 1, 3, 5 and 7 um. The sign-off runs ngspice in its HSPICE mode, which selects the bin by W/NF, so a schematic device with nf and its extracted fingers take the same bin. A length written as 0.18 and one computed as {0.18} can fall on either side of the edge, so every length in the cells and benches is written out.

The tables below come from `make kit-bins` on commit bc51d92 (`benches/kit_bins.sp`, one operating point at each locked corner, no mismatch). Each device is a single kit device at fixed terminal voltages, not a slice in the circuit.

Stage 1 slice, nfet_01v8 24 um, nf = 8 (W/NF = 3 um), VGS 0.8 V, VDS 0.5 V, gds in uS (gm in mS):

| L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 | 250.4 (3.94) | 119.9 (2.08) | 192.3 (3.37) | 333.2 (4.58) | 386.3 (5.25) |
| 0.16 | 211.4 (3.68) | 99.6 (1.86) | 169.0 (3.22) | 268.3 (4.12) | 326.1 (4.99) |
| 0.17 | 179.1 (3.44) | 83.1 (1.68) | 148.8 (3.06) | 216.5 (3.73) | 277.0 (4.71) |
| 0.175 | 165.2 (3.32) | 76.0 (1.60) | 139.8 (2.98) | 195.0 (3.55) | 256.0 (4.57) |
| 0.1799 | 152.8 (3.21) | 69.7 (1.53) | 131.7 (2.91) | 176.3 (3.39) | 237.5 (4.44) |
| 0.18 | 152.6 (3.21) | 66.5 (1.76) | 118.1 (3.08) | 303.1 (3.61) | 416.9 (4.43) |
| 0.1801 | 152.2 (3.21) | 66.4 (1.76) | 117.9 (3.08) | 300.6 (3.60) | 413.5 (4.43) |
| 0.185 | 135.9 (3.23) | 61.8 (1.80) | 109.9 (3.06) | 207.1 (3.26) | 288.0 (4.26) |
| 0.19 | 124.5 (3.24) | 58.1 (1.84) | 103.0 (3.04) | 149.2 (3.10) | 212.0 (4.16) |
| 0.2 | 109.1 (3.23) | 52.2 (1.90) | 91.0 (2.97) | 120.0 (3.13) | 174.5 (4.14) |
| 0.21 | 96.8 (3.19) | 46.9 (1.94) | 79.8 (2.87) | 105.6 (3.18) | 155.6 (4.07) |
| 0.22 | 85.5 (3.12) | 41.9 (1.97) | 69.3 (2.75) | 94.5 (3.19) | 139.2 (3.96) |
| 0.23 | 74.7 (3.02) | 37.2 (1.99) | 59.6 (2.62) | 84.3 (3.18) | 123.2 (3.81) |
| 0.24 | 64.7 (2.92) | 32.8 (2.01) | 50.9 (2.48) | 74.7 (3.16) | 107.8 (3.65) |
| 0.2499 | 55.9 (2.81) | 29.0 (2.03) | 43.4 (2.34) | 65.9 (3.14) | 93.7 (3.48) |
| 0.25 | 55.8 (2.81) | 33.0 (2.03) | 52.1 (2.50) | 58.0 (3.12) | 79.1 (3.29) |
| 0.2501 | 55.8 (2.81) | 33.0 (2.03) | 52.1 (2.50) | 58.0 (3.12) | 79.1 (3.29) |
| 0.26 | 55.6 (2.81) | 32.6 (2.05) | 51.9 (2.50) | 57.3 (3.12) | 79.5 (3.28) |

Stage 2 slice, nfet_01v8 20 um, nf = 10 (W/NF = 2 um), VGS 0.8 V, VDS 0.5 V, gds in uS (gm in mS):

| L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.2 | 86.3 (2.56) | 40.2 (1.44) | 72.7 (2.36) | 95.8 (2.47) | 142.4 (3.35) |
| 0.24 | 52.7 (2.32) | 25.8 (1.46) | 44.2 (2.03) | 57.4 (2.44) | 86.5 (2.96) |
| 0.2499 | 46.6 (2.24) | 23.2 (1.45) | 39.0 (1.94) | 51.2 (2.41) | 76.7 (2.84) |
| 0.25 | 46.5 (2.24) | 26.4 (1.50) | 44.9 (2.04) | 44.9 (2.32) | 66.5 (2.72) |
| 0.2501 | 46.5 (2.24) | 26.4 (1.50) | 44.9 (2.04) | 44.9 (2.32) | 66.6 (2.72) |
| 0.26 | 46.5 (2.25) | 26.5 (1.53) | 44.7 (2.04) | 45.1 (2.36) | 66.9 (2.71) |

Start-up nfet, nfet_01v8 1 um, nf = 1, VGS 0.8 V, VDS 0.5 V, gds in uS (gm in uS), from `make kit-bins` on commit 91d5245:

| L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.2499 | 2.33 (93.3) | 1.19 (44.5) | 2.12 (77.8) | 2.62 (107.6) | 3.91 (133.8) |
| 0.25 | 2.33 (93.3) | 1.05 (47.3) | 1.94 (81.1) | 2.70 (100.8) | 3.95 (128.9) |
| 0.2501 | 2.32 (93.3) | 1.05 (47.4) | 1.94 (81.1) | 2.69 (100.8) | 3.94 (128.9) |
| 0.29 | 2.07 (97.3) | 1.02 (56.8) | 1.83 (82.1) | 2.19 (111.7) | 3.30 (125.9) |
| 0.3 | 2.07 (97.1) | 1.03 (58.1) | 1.84 (81.6) | 2.19 (112.6) | 3.28 (124.2) |
| 0.31 | 2.07 (96.7) | 1.04 (59.1) | 1.83 (80.8) | 2.19 (113.0) | 3.26 (122.3) |

Bias mirror unit, pfet_01v8 16 um, nf = 2, VSG 1.2 V, VSD 0.5 V, gm in uS:

| L (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1.99 | 91.1 | 38.0 | 111.7 | 52.0 | 124.4 |
| 2 | 90.6 | 37.8 | 111.1 | 51.7 | 123.7 |
| 2.01 | 90.1 | 37.5 | 110.5 | 51.4 | 123.1 |

What the sweep shows:

- The edge at 0.18 um is a step at every corner but tt. At ff the bin above it is an outlier over its first few nanometres: gds at ff_hot is 237.5 uS at 0.1799 um, 416.9 uS at 0.18 and 0.1801 um, 288.0 uS at 0.185 um and 212.0 uS at 0.19 um, and ff_cold shows the same shape (176, 303, 207 and 149 uS). At ss the step goes the other way in gds and raises gm by 6 to 15%. The bin below the edge is smooth up to 0.1799 um at every corner.
- The edge at 0.25 um is a step too: at ff_hot gds falls from 93.7 to 79.1 uS and gm from 3.48 to 3.29 mS across it, while at ss it rises. Above the edge gds no longer falls with L up to 0.26 um.
- The start-up nfet, drawn at 0.3 um, sits 0.05 um above the 0.25 um edge, where a 1 um device steps by 9 to 12% in gds and 4 to 6% in gm at ss, and by up to 6% in gm at ff. Across 0.29 to 0.31 um its gm moves by at most 4% at any corner, smoothly with L.
- The pfet mirror unit at L = 2 um shows no step across its edge (gm within 1% from 1.99 to 2.01 um at every corner).

So no transistor of the core is drawn within 0.01 um of 0.18 or 0.25 um. Lengths between 0.18 and 0.19 um are avoided too, because the outlier at ff reaches that far.
