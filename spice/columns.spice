* Typed out by scripts/levels.tcl; edit that script, then run it again.
.subckt columns WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D_0 C0_0 C1_0 
+ C2_0 C3_0 Q_0 QB_0 D_1 C0_1 C1_1 C2_1 C3_1 Q_1 QB_1 D_2 C0_2 C1_2 C2_2 C3_2 Q_2 QB_2 D_3 C0_3 C1_3 
+ C2_3 C3_3 Q_3 QB_3 D_4 C0_4 C1_4 C2_4 C3_4 Q_4 QB_4 D_5 C0_5 C1_5 C2_5 C3_5 Q_5 QB_5 D_6 C0_6 C1_6 
+ C2_6 C3_6 Q_6 QB_6 D_7 C0_7 C1_7 C2_7 C3_7 Q_7 QB_7 D_8 C0_8 C1_8 C2_8 C3_8 Q_8 QB_8 D_9 C0_9 C1_9 
+ C2_9 C3_9 Q_9 QB_9 D_10 C0_10 C1_10 C2_10 C3_10 Q_10 QB_10 D_11 C0_11 C1_11 C2_11 C3_11 Q_11 QB_11 
+ D_12 C0_12 C1_12 C2_12 C3_12 Q_12 QB_12 D_13 C0_13 C1_13 C2_13 C3_13 Q_13 QB_13 D_14 C0_14 C1_14 
+ C2_14 C3_14 Q_14 QB_14 D_15 C0_15 C1_15 C2_15 C3_15 Q_15 QB_15 PRE_B ISO_B SAE WEN HALF VPWR VDDP 
+ VSS
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 bl0 bl1 bl2 bl3 bl4 bl5 
+ bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 
+ blb10 blb11 blb12 blb13 blb14 blb15 VPWR VSS bitarray
xtile bl0 blb0 D_0 C0_0 C1_0 C2_0 C3_0 Q_0 QB_0 bl1 blb1 D_1 C0_1 C1_1 C2_1 C3_1 Q_1 QB_1 bl2 blb2 
+ D_2 C0_2 C1_2 C2_2 C3_2 Q_2 QB_2 bl3 blb3 D_3 C0_3 C1_3 C2_3 C3_3 Q_3 QB_3 bl4 blb4 D_4 C0_4 C1_4 
+ C2_4 C3_4 Q_4 QB_4 bl5 blb5 D_5 C0_5 C1_5 C2_5 C3_5 Q_5 QB_5 bl6 blb6 D_6 C0_6 C1_6 C2_6 C3_6 Q_6 
+ QB_6 bl7 blb7 D_7 C0_7 C1_7 C2_7 C3_7 Q_7 QB_7 bl8 blb8 D_8 C0_8 C1_8 C2_8 C3_8 Q_8 QB_8 bl9 blb9 
+ D_9 C0_9 C1_9 C2_9 C3_9 Q_9 QB_9 bl10 blb10 D_10 C0_10 C1_10 C2_10 C3_10 Q_10 QB_10 bl11 blb11 
+ D_11 C0_11 C1_11 C2_11 C3_11 Q_11 QB_11 bl12 blb12 D_12 C0_12 C1_12 C2_12 C3_12 Q_12 QB_12 bl13 
+ blb13 D_13 C0_13 C1_13 C2_13 C3_13 Q_13 QB_13 bl14 blb14 D_14 C0_14 C1_14 C2_14 C3_14 Q_14 QB_14 
+ bl15 blb15 D_15 C0_15 C1_15 C2_15 C3_15 Q_15 QB_15 PRE_B ISO_B SAE WEN HALF VDDP VSS colslice_tile
.ends columns
