neeband Verilog-A model, two-port S-parameters, 1 MHz to 10 GHz
.include $model

* MODEL BETWEEN 50-OHM PORTS
* The model is DC coupled and its cin and cout hold the pad loads, so the
* ports connect straight to it.
n1 RFIN RFOUT neeband_model
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi $osdi
set num_threads=1
sp dec 40 1e6 1e10
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
