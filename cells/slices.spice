* SLICE DEVICES
* The gain device of each stage's slice. The power bench's probes instantiate
* the same subcircuits, so they always carry the slices' sizes.
.subckt stage1_fet d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.23 nf=8
+ ad=3.48 as=4.35 pd=2.32 ps=8.9                   ; 375 uA, L clear of the bin edges at 0.18 and 0.25 and long enough for the replica at ff_hot
.ends stage1_fet

.subckt stage2_fet d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=20 l=0.2 nf=10
+ ad=2.9 as=3.48 pd=2.9 ps=7.48                    ; 225 uA, short L keeps gm2 up and the load on D1 light
.ends stage2_fet
