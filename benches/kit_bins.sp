SKY130 model bins: gm and gds of single devices across the L edges
* One kit device for each length, each at the same terminal voltages. The
* stage 1 slice (W/NF = 3 um, nf = 8) is swept across the edges at 0.18 and
* 0.25 um, the stage 2 slice (W/NF = 2 um, nf = 10) and the start-up nfet
* (1/0.3 um) across 0.25 um, the start-up nfet also at its own length. The
* bias mirror's pfet unit (8 um fingers) is taken across its edge at L = 2 um.
* Every length is written out, because a length computed from a parameter can
* land in the other bin.

* BIAS POINTS
vg g 0 0.8
vd d 0 0.5
vgp gp 0 {vdd - 1.2}
vdp dp 0 {vdd - 0.5}
vdd vdd 0 {vdd}

* STAGE 1 SLICE, 24 UM IN 8 FINGERS
xa0150 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0160 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.16 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0170 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.17 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0175 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.175 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa1799 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.1799 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0180 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.18 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa1801 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.1801 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0185 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.185 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0190 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.19 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0200 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0210 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.21 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0220 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.22 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0230 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.23 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0240 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.24 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa2499 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.2499 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0250 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa2501 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.2501 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
xa0260 d g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.26 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9

* STAGE 2 SLICE, 20 UM IN 10 FINGERS
xb0200 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.2 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
xb0240 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.24 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
xb2499 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.2499 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
xb0250 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
xb2501 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.2501 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
xb0260 d g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.26 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48

* START-UP NFET, 1 UM IN 1 FINGER
xs2499 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2499 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0250 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2501 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2501 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0290 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.29 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0300 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0310 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.31 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS MIRROR PFET UNIT, 16 UM IN 2 FINGERS
xp1990 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1.99 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58
xp2000 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58
xp2010 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.01 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58

.control
set num_threads=1
op
foreach dev xa0150 xa0160 xa0170 xa0175 xa1799 xa0180 xa1801 xa0185 xa0190 xa0200 xa0210 xa0220 xa0230 xa0240 xa2499 xa0250 xa2501 xa0260 xb0200 xb0240 xb2499 xb0250 xb2501 xb0260 xs2499 xs0250 xs2501 xs0290 xs0300 xs0310
  let gm = 1e6 * @m.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds = 1e6 * @m.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  echo "gm_{$dev}_us = $&gm"
  echo "gds_{$dev}_us = $&gds"
end
foreach dev xp1990 xp2000 xp2010
  let gm = 1e6 * @m.{$dev}.msky130_fd_pr__pfet_01v8[gm]
  let gds = 1e6 * @m.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  echo "gm_{$dev}_us = $&gm"
  echo "gds_{$dev}_us = $&gds"
end
.endc
.end
