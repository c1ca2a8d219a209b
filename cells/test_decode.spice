* Generated from the flow's gate netlist build/flow/results/sky130hd/test_ctrl/base/1_2_yosys.v by
*     python3 flow/decode_spice.py build/flow/results/sky130hd/test_ctrl/base/1_2_yosys.v cells/test_decode.spice
* Do not edit: run the flow and the command again.
.subckt test_decode TEST TSEL ON1 ON1_B ON2 ON2_B VDD VSS
X_0_ TSEL TEST VSS VSS VDD VDD ON1 sky130_fd_sc_hd__nor2b_1
X_1_ TEST TSEL VSS VSS VDD VDD ON2 sky130_fd_sc_hd__and2_1
X_2_ TEST TSEL VSS VSS VDD VDD ON2_B sky130_fd_sc_hd__nand2_1
X_3_ TSEL TEST VSS VSS VDD VDD ON1_B sky130_fd_sc_hd__nand2b_1
.ends test_decode
