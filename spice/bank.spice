* Typed out by scripts/levels.tcl; edit that script, then run it again.
.subckt bank AL0 AL1 AL2 AL3 WLEN CLAMP RBL RWL PRE_B ISO_B SAE WEN HALF D_0 C0_0 C1_0 C2_0 C3_0 D_1 
+ C0_1 C1_1 C2_1 C3_1 D_2 C0_2 C1_2 C2_2 C3_2 D_3 C0_3 C1_3 C2_3 C3_3 D_4 C0_4 C1_4 C2_4 C3_4 D_5 
+ C0_5 C1_5 C2_5 C3_5 D_6 C0_6 C1_6 C2_6 C3_6 D_7 C0_7 C1_7 C2_7 C3_7 D_8 C0_8 C1_8 C2_8 C3_8 D_9 
+ C0_9 C1_9 C2_9 C3_9 D_10 C0_10 C1_10 C2_10 C3_10 D_11 C0_11 C1_11 C2_11 C3_11 D_12 C0_12 C1_12 
+ C2_12 C3_12 D_13 C0_13 C1_13 C2_13 C3_13 D_14 C0_14 C1_14 C2_14 C3_14 D_15 C0_15 C1_15 C2_15 C3_15 
+ ISO CAL_BUSY DOUT_0 CAL_DOUT_0 DOUT_1 CAL_DOUT_1 DOUT_2 CAL_DOUT_2 DOUT_3 CAL_DOUT_3 DOUT_4 
+ CAL_DOUT_4 DOUT_5 CAL_DOUT_5 DOUT_6 CAL_DOUT_6 DOUT_7 CAL_DOUT_7 DOUT_8 CAL_DOUT_8 DOUT_9 
+ CAL_DOUT_9 DOUT_10 CAL_DOUT_10 DOUT_11 CAL_DOUT_11 DOUT_12 CAL_DOUT_12 DOUT_13 CAL_DOUT_13 DOUT_14 
+ CAL_DOUT_14 DOUT_15 CAL_DOUT_15 VPWR VDDP VSS
xrowdec AL0 AL1 AL2 AL3 WLEN CLAMP wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 
+ wl15 VDDP VSS rowdec
xreplica RBL RWL PRE_B VDDP VSS replica
xcolumns wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 D_0 C0_0 C1_0 C2_0 
+ C3_0 q0 qb0 D_1 C0_1 C1_1 C2_1 C3_1 q1 qb1 D_2 C0_2 C1_2 C2_2 C3_2 q2 qb2 D_3 C0_3 C1_3 C2_3 C3_3 
+ q3 qb3 D_4 C0_4 C1_4 C2_4 C3_4 q4 qb4 D_5 C0_5 C1_5 C2_5 C3_5 q5 qb5 D_6 C0_6 C1_6 C2_6 C3_6 q6 
+ qb6 D_7 C0_7 C1_7 C2_7 C3_7 q7 qb7 D_8 C0_8 C1_8 C2_8 C3_8 q8 qb8 D_9 C0_9 C1_9 C2_9 C3_9 q9 qb9 
+ D_10 C0_10 C1_10 C2_10 C3_10 q10 qb10 D_11 C0_11 C1_11 C2_11 C3_11 q11 qb11 D_12 C0_12 C1_12 C2_12 
+ C3_12 q12 qb12 D_13 C0_13 C1_13 C2_13 C3_13 q13 qb13 D_14 C0_14 C1_14 C2_14 C3_14 q14 qb14 D_15 
+ C0_15 C1_15 C2_15 C3_15 q15 qb15 PRE_B ISO_B SAE WEN HALF VPWR VDDP VSS columns
xdout0 q0 qb0 ISO CAL_BUSY DOUT_0 CAL_DOUT_0 VPWR VSS doutlatch
xdout1 q1 qb1 ISO CAL_BUSY DOUT_1 CAL_DOUT_1 VPWR VSS doutlatch
xdout2 q2 qb2 ISO CAL_BUSY DOUT_2 CAL_DOUT_2 VPWR VSS doutlatch
xdout3 q3 qb3 ISO CAL_BUSY DOUT_3 CAL_DOUT_3 VPWR VSS doutlatch
xdout4 q4 qb4 ISO CAL_BUSY DOUT_4 CAL_DOUT_4 VPWR VSS doutlatch
xdout5 q5 qb5 ISO CAL_BUSY DOUT_5 CAL_DOUT_5 VPWR VSS doutlatch
xdout6 q6 qb6 ISO CAL_BUSY DOUT_6 CAL_DOUT_6 VPWR VSS doutlatch
xdout7 q7 qb7 ISO CAL_BUSY DOUT_7 CAL_DOUT_7 VPWR VSS doutlatch
xdout8 q8 qb8 ISO CAL_BUSY DOUT_8 CAL_DOUT_8 VPWR VSS doutlatch
xdout9 q9 qb9 ISO CAL_BUSY DOUT_9 CAL_DOUT_9 VPWR VSS doutlatch
xdout10 q10 qb10 ISO CAL_BUSY DOUT_10 CAL_DOUT_10 VPWR VSS doutlatch
xdout11 q11 qb11 ISO CAL_BUSY DOUT_11 CAL_DOUT_11 VPWR VSS doutlatch
xdout12 q12 qb12 ISO CAL_BUSY DOUT_12 CAL_DOUT_12 VPWR VSS doutlatch
xdout13 q13 qb13 ISO CAL_BUSY DOUT_13 CAL_DOUT_13 VPWR VSS doutlatch
xdout14 q14 qb14 ISO CAL_BUSY DOUT_14 CAL_DOUT_14 VPWR VSS doutlatch
xdout15 q15 qb15 ISO CAL_BUSY DOUT_15 CAL_DOUT_15 VPWR VSS doutlatch
.ends bank
