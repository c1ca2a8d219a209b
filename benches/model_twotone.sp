neeband Verilog-A model, two equal tones at $f1 Hz and $f2 Hz
.include $model

* TWO TONES BEHIND 50 OHM
* $amplitude V open circuit in each tone.
bsource src 0 v = $amplitude * (sin(6.283185307179586 * $f1 * time) + sin(6.283185307179586 * $f2 * time))
rsource src RFIN 50
n1 RFIN load neeband_model
rload load 0 50

.control
pre_osdi $osdi
set num_threads=1
save v(src) v(load)
tran $step $stop 0 $step
linearize v(src) v(load)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(src) v(load)
.endc
.end
