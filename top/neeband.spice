.subckt neeband RFIN RFOUT TP TEST TSEL VDD VSS
xcore RFIN RFIN D1 D1 D1 RFOUT VB1 VB2 REPG1 REPG2 TP VDD VDD VSS core
xbias VB1 VB2 VDD VSS bias
xtestmux VB1 VB2 REPG1 REPG2 TEST TSEL VDD VSS testmux
.ends neeband
