* Sixteen column slices side by side, as drawn in the layout tile
.subckt colslice_tile
+ BL_0 BLB_0 D_0 C0_0 C1_0 C2_0 C3_0 Q_0 QB_0 BL_1 BLB_1 D_1 C0_1 C1_1 C2_1 C3_1 Q_1 QB_1 BL_2 BLB_2
+ D_2 C0_2 C1_2 C2_2 C3_2 Q_2 QB_2 BL_3 BLB_3 D_3 C0_3 C1_3 C2_3 C3_3 Q_3 QB_3 BL_4 BLB_4 D_4 C0_4
+ C1_4 C2_4 C3_4 Q_4 QB_4 BL_5 BLB_5 D_5 C0_5 C1_5 C2_5 C3_5 Q_5 QB_5 BL_6 BLB_6 D_6 C0_6 C1_6 C2_6
+ C3_6 Q_6 QB_6 BL_7 BLB_7 D_7 C0_7 C1_7 C2_7 C3_7 Q_7 QB_7 BL_8 BLB_8 D_8 C0_8 C1_8 C2_8 C3_8 Q_8
+ QB_8 BL_9 BLB_9 D_9 C0_9 C1_9 C2_9 C3_9 Q_9 QB_9 BL_10 BLB_10 D_10 C0_10 C1_10 C2_10 C3_10 Q_10
+ QB_10 BL_11 BLB_11 D_11 C0_11 C1_11 C2_11 C3_11 Q_11 QB_11 BL_12 BLB_12 D_12 C0_12 C1_12 C2_12
+ C3_12 Q_12 QB_12 BL_13 BLB_13 D_13 C0_13 C1_13 C2_13 C3_13 Q_13 QB_13 BL_14 BLB_14 D_14 C0_14 C1_14
+ C2_14 C3_14 Q_14 QB_14 BL_15 BLB_15 D_15 C0_15 C1_15 C2_15 C3_15 Q_15 QB_15 PRE_B ISO_B SAE WEN
+ HALF VDDP VSS
xslice0 BL_0 BLB_0 PRE_B ISO_B SAE WEN D_0 C0_0 C1_0 C2_0 C3_0 HALF Q_0 QB_0 VDDP VSS colslice
xslice1 BL_1 BLB_1 PRE_B ISO_B SAE WEN D_1 C0_1 C1_1 C2_1 C3_1 HALF Q_1 QB_1 VDDP VSS colslice
xslice2 BL_2 BLB_2 PRE_B ISO_B SAE WEN D_2 C0_2 C1_2 C2_2 C3_2 HALF Q_2 QB_2 VDDP VSS colslice
xslice3 BL_3 BLB_3 PRE_B ISO_B SAE WEN D_3 C0_3 C1_3 C2_3 C3_3 HALF Q_3 QB_3 VDDP VSS colslice
xslice4 BL_4 BLB_4 PRE_B ISO_B SAE WEN D_4 C0_4 C1_4 C2_4 C3_4 HALF Q_4 QB_4 VDDP VSS colslice
xslice5 BL_5 BLB_5 PRE_B ISO_B SAE WEN D_5 C0_5 C1_5 C2_5 C3_5 HALF Q_5 QB_5 VDDP VSS colslice
xslice6 BL_6 BLB_6 PRE_B ISO_B SAE WEN D_6 C0_6 C1_6 C2_6 C3_6 HALF Q_6 QB_6 VDDP VSS colslice
xslice7 BL_7 BLB_7 PRE_B ISO_B SAE WEN D_7 C0_7 C1_7 C2_7 C3_7 HALF Q_7 QB_7 VDDP VSS colslice
xslice8 BL_8 BLB_8 PRE_B ISO_B SAE WEN D_8 C0_8 C1_8 C2_8 C3_8 HALF Q_8 QB_8 VDDP VSS colslice
xslice9 BL_9 BLB_9 PRE_B ISO_B SAE WEN D_9 C0_9 C1_9 C2_9 C3_9 HALF Q_9 QB_9 VDDP VSS colslice
xslice10 BL_10 BLB_10 PRE_B ISO_B SAE WEN D_10 C0_10 C1_10 C2_10 C3_10 HALF Q_10 QB_10 VDDP VSS colslice
xslice11 BL_11 BLB_11 PRE_B ISO_B SAE WEN D_11 C0_11 C1_11 C2_11 C3_11 HALF Q_11 QB_11 VDDP VSS colslice
xslice12 BL_12 BLB_12 PRE_B ISO_B SAE WEN D_12 C0_12 C1_12 C2_12 C3_12 HALF Q_12 QB_12 VDDP VSS colslice
xslice13 BL_13 BLB_13 PRE_B ISO_B SAE WEN D_13 C0_13 C1_13 C2_13 C3_13 HALF Q_13 QB_13 VDDP VSS colslice
xslice14 BL_14 BLB_14 PRE_B ISO_B SAE WEN D_14 C0_14 C1_14 C2_14 C3_14 HALF Q_14 QB_14 VDDP VSS colslice
xslice15 BL_15 BLB_15 PRE_B ISO_B SAE WEN D_15 C0_15 C1_15 C2_15 C3_15 HALF Q_15 QB_15 VDDP VSS colslice
.ends colslice_tile
