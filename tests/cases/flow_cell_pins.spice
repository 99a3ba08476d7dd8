* pin orders of the kit's standard cells used by flow_netlist_small.json, bodies left out
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
