.subckt fbnet S2 RFIN
xrf1 S2 RFIN sky130_fd_pr__res_generic_po w=8 l=22.4
+ r={2*rcp1/21+sw_rp1/7.93}                       ; 155 ohm sets the input match with RS2, splitting the margins of S11 and NF at ss_hot
xcf1 S2 RFIN sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 ; 10 fF, feedback zero for a flat S21
.ends fbnet
