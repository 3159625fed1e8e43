* Typed out by scripts/levels.tcl; edit that script, then run it again.
.subckt bitarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 
+ BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 
+ BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VPWR VSS
xcell_0_0 BL0 BLB0 WL0 VPWR VSS bitcell
xcell_0_1 BL1 BLB1 WL0 VPWR VSS bitcell
xcell_0_2 BL2 BLB2 WL0 VPWR VSS bitcell
xcell_0_3 BL3 BLB3 WL0 VPWR VSS bitcell
xcell_0_4 BL4 BLB4 WL0 VPWR VSS bitcell
xcell_0_5 BL5 BLB5 WL0 VPWR VSS bitcell
xcell_0_6 BL6 BLB6 WL0 VPWR VSS bitcell
xcell_0_7 BL7 BLB7 WL0 VPWR VSS bitcell
xcell_0_8 BL8 BLB8 WL0 VPWR VSS bitcell
xcell_0_9 BL9 BLB9 WL0 VPWR VSS bitcell
xcell_0_10 BL10 BLB10 WL0 VPWR VSS bitcell
xcell_0_11 BL11 BLB11 WL0 VPWR VSS bitcell
xcell_0_12 BL12 BLB12 WL0 VPWR VSS bitcell
xcell_0_13 BL13 BLB13 WL0 VPWR VSS bitcell
xcell_0_14 BL14 BLB14 WL0 VPWR VSS bitcell
xcell_0_15 BL15 BLB15 WL0 VPWR VSS bitcell
xcell_1_0 BL0 BLB0 WL1 VPWR VSS bitcell
xcell_1_1 BL1 BLB1 WL1 VPWR VSS bitcell
xcell_1_2 BL2 BLB2 WL1 VPWR VSS bitcell
xcell_1_3 BL3 BLB3 WL1 VPWR VSS bitcell
xcell_1_4 BL4 BLB4 WL1 VPWR VSS bitcell
xcell_1_5 BL5 BLB5 WL1 VPWR VSS bitcell
xcell_1_6 BL6 BLB6 WL1 VPWR VSS bitcell
xcell_1_7 BL7 BLB7 WL1 VPWR VSS bitcell
xcell_1_8 BL8 BLB8 WL1 VPWR VSS bitcell
xcell_1_9 BL9 BLB9 WL1 VPWR VSS bitcell
xcell_1_10 BL10 BLB10 WL1 VPWR VSS bitcell
xcell_1_11 BL11 BLB11 WL1 VPWR VSS bitcell
xcell_1_12 BL12 BLB12 WL1 VPWR VSS bitcell
xcell_1_13 BL13 BLB13 WL1 VPWR VSS bitcell
xcell_1_14 BL14 BLB14 WL1 VPWR VSS bitcell
xcell_1_15 BL15 BLB15 WL1 VPWR VSS bitcell
xcell_2_0 BL0 BLB0 WL2 VPWR VSS bitcell
xcell_2_1 BL1 BLB1 WL2 VPWR VSS bitcell
xcell_2_2 BL2 BLB2 WL2 VPWR VSS bitcell
xcell_2_3 BL3 BLB3 WL2 VPWR VSS bitcell
xcell_2_4 BL4 BLB4 WL2 VPWR VSS bitcell
xcell_2_5 BL5 BLB5 WL2 VPWR VSS bitcell
xcell_2_6 BL6 BLB6 WL2 VPWR VSS bitcell
xcell_2_7 BL7 BLB7 WL2 VPWR VSS bitcell
xcell_2_8 BL8 BLB8 WL2 VPWR VSS bitcell
xcell_2_9 BL9 BLB9 WL2 VPWR VSS bitcell
xcell_2_10 BL10 BLB10 WL2 VPWR VSS bitcell
xcell_2_11 BL11 BLB11 WL2 VPWR VSS bitcell
xcell_2_12 BL12 BLB12 WL2 VPWR VSS bitcell
xcell_2_13 BL13 BLB13 WL2 VPWR VSS bitcell
xcell_2_14 BL14 BLB14 WL2 VPWR VSS bitcell
xcell_2_15 BL15 BLB15 WL2 VPWR VSS bitcell
xcell_3_0 BL0 BLB0 WL3 VPWR VSS bitcell
xcell_3_1 BL1 BLB1 WL3 VPWR VSS bitcell
xcell_3_2 BL2 BLB2 WL3 VPWR VSS bitcell
xcell_3_3 BL3 BLB3 WL3 VPWR VSS bitcell
xcell_3_4 BL4 BLB4 WL3 VPWR VSS bitcell
xcell_3_5 BL5 BLB5 WL3 VPWR VSS bitcell
xcell_3_6 BL6 BLB6 WL3 VPWR VSS bitcell
xcell_3_7 BL7 BLB7 WL3 VPWR VSS bitcell
xcell_3_8 BL8 BLB8 WL3 VPWR VSS bitcell
xcell_3_9 BL9 BLB9 WL3 VPWR VSS bitcell
xcell_3_10 BL10 BLB10 WL3 VPWR VSS bitcell
xcell_3_11 BL11 BLB11 WL3 VPWR VSS bitcell
xcell_3_12 BL12 BLB12 WL3 VPWR VSS bitcell
xcell_3_13 BL13 BLB13 WL3 VPWR VSS bitcell
xcell_3_14 BL14 BLB14 WL3 VPWR VSS bitcell
xcell_3_15 BL15 BLB15 WL3 VPWR VSS bitcell
xcell_4_0 BL0 BLB0 WL4 VPWR VSS bitcell
xcell_4_1 BL1 BLB1 WL4 VPWR VSS bitcell
xcell_4_2 BL2 BLB2 WL4 VPWR VSS bitcell
xcell_4_3 BL3 BLB3 WL4 VPWR VSS bitcell
xcell_4_4 BL4 BLB4 WL4 VPWR VSS bitcell
xcell_4_5 BL5 BLB5 WL4 VPWR VSS bitcell
xcell_4_6 BL6 BLB6 WL4 VPWR VSS bitcell
xcell_4_7 BL7 BLB7 WL4 VPWR VSS bitcell
xcell_4_8 BL8 BLB8 WL4 VPWR VSS bitcell
xcell_4_9 BL9 BLB9 WL4 VPWR VSS bitcell
xcell_4_10 BL10 BLB10 WL4 VPWR VSS bitcell
xcell_4_11 BL11 BLB11 WL4 VPWR VSS bitcell
xcell_4_12 BL12 BLB12 WL4 VPWR VSS bitcell
xcell_4_13 BL13 BLB13 WL4 VPWR VSS bitcell
xcell_4_14 BL14 BLB14 WL4 VPWR VSS bitcell
xcell_4_15 BL15 BLB15 WL4 VPWR VSS bitcell
xcell_5_0 BL0 BLB0 WL5 VPWR VSS bitcell
xcell_5_1 BL1 BLB1 WL5 VPWR VSS bitcell
xcell_5_2 BL2 BLB2 WL5 VPWR VSS bitcell
xcell_5_3 BL3 BLB3 WL5 VPWR VSS bitcell
xcell_5_4 BL4 BLB4 WL5 VPWR VSS bitcell
xcell_5_5 BL5 BLB5 WL5 VPWR VSS bitcell
xcell_5_6 BL6 BLB6 WL5 VPWR VSS bitcell
xcell_5_7 BL7 BLB7 WL5 VPWR VSS bitcell
xcell_5_8 BL8 BLB8 WL5 VPWR VSS bitcell
xcell_5_9 BL9 BLB9 WL5 VPWR VSS bitcell
xcell_5_10 BL10 BLB10 WL5 VPWR VSS bitcell
xcell_5_11 BL11 BLB11 WL5 VPWR VSS bitcell
xcell_5_12 BL12 BLB12 WL5 VPWR VSS bitcell
xcell_5_13 BL13 BLB13 WL5 VPWR VSS bitcell
xcell_5_14 BL14 BLB14 WL5 VPWR VSS bitcell
xcell_5_15 BL15 BLB15 WL5 VPWR VSS bitcell
xcell_6_0 BL0 BLB0 WL6 VPWR VSS bitcell
xcell_6_1 BL1 BLB1 WL6 VPWR VSS bitcell
xcell_6_2 BL2 BLB2 WL6 VPWR VSS bitcell
xcell_6_3 BL3 BLB3 WL6 VPWR VSS bitcell
xcell_6_4 BL4 BLB4 WL6 VPWR VSS bitcell
xcell_6_5 BL5 BLB5 WL6 VPWR VSS bitcell
xcell_6_6 BL6 BLB6 WL6 VPWR VSS bitcell
xcell_6_7 BL7 BLB7 WL6 VPWR VSS bitcell
xcell_6_8 BL8 BLB8 WL6 VPWR VSS bitcell
xcell_6_9 BL9 BLB9 WL6 VPWR VSS bitcell
xcell_6_10 BL10 BLB10 WL6 VPWR VSS bitcell
xcell_6_11 BL11 BLB11 WL6 VPWR VSS bitcell
xcell_6_12 BL12 BLB12 WL6 VPWR VSS bitcell
xcell_6_13 BL13 BLB13 WL6 VPWR VSS bitcell
xcell_6_14 BL14 BLB14 WL6 VPWR VSS bitcell
xcell_6_15 BL15 BLB15 WL6 VPWR VSS bitcell
xcell_7_0 BL0 BLB0 WL7 VPWR VSS bitcell
xcell_7_1 BL1 BLB1 WL7 VPWR VSS bitcell
xcell_7_2 BL2 BLB2 WL7 VPWR VSS bitcell
xcell_7_3 BL3 BLB3 WL7 VPWR VSS bitcell
xcell_7_4 BL4 BLB4 WL7 VPWR VSS bitcell
xcell_7_5 BL5 BLB5 WL7 VPWR VSS bitcell
xcell_7_6 BL6 BLB6 WL7 VPWR VSS bitcell
xcell_7_7 BL7 BLB7 WL7 VPWR VSS bitcell
xcell_7_8 BL8 BLB8 WL7 VPWR VSS bitcell
xcell_7_9 BL9 BLB9 WL7 VPWR VSS bitcell
xcell_7_10 BL10 BLB10 WL7 VPWR VSS bitcell
xcell_7_11 BL11 BLB11 WL7 VPWR VSS bitcell
xcell_7_12 BL12 BLB12 WL7 VPWR VSS bitcell
xcell_7_13 BL13 BLB13 WL7 VPWR VSS bitcell
xcell_7_14 BL14 BLB14 WL7 VPWR VSS bitcell
xcell_7_15 BL15 BLB15 WL7 VPWR VSS bitcell
xcell_8_0 BL0 BLB0 WL8 VPWR VSS bitcell
xcell_8_1 BL1 BLB1 WL8 VPWR VSS bitcell
xcell_8_2 BL2 BLB2 WL8 VPWR VSS bitcell
xcell_8_3 BL3 BLB3 WL8 VPWR VSS bitcell
xcell_8_4 BL4 BLB4 WL8 VPWR VSS bitcell
xcell_8_5 BL5 BLB5 WL8 VPWR VSS bitcell
xcell_8_6 BL6 BLB6 WL8 VPWR VSS bitcell
xcell_8_7 BL7 BLB7 WL8 VPWR VSS bitcell
xcell_8_8 BL8 BLB8 WL8 VPWR VSS bitcell
xcell_8_9 BL9 BLB9 WL8 VPWR VSS bitcell
xcell_8_10 BL10 BLB10 WL8 VPWR VSS bitcell
xcell_8_11 BL11 BLB11 WL8 VPWR VSS bitcell
xcell_8_12 BL12 BLB12 WL8 VPWR VSS bitcell
xcell_8_13 BL13 BLB13 WL8 VPWR VSS bitcell
xcell_8_14 BL14 BLB14 WL8 VPWR VSS bitcell
xcell_8_15 BL15 BLB15 WL8 VPWR VSS bitcell
xcell_9_0 BL0 BLB0 WL9 VPWR VSS bitcell
xcell_9_1 BL1 BLB1 WL9 VPWR VSS bitcell
xcell_9_2 BL2 BLB2 WL9 VPWR VSS bitcell
xcell_9_3 BL3 BLB3 WL9 VPWR VSS bitcell
xcell_9_4 BL4 BLB4 WL9 VPWR VSS bitcell
xcell_9_5 BL5 BLB5 WL9 VPWR VSS bitcell
xcell_9_6 BL6 BLB6 WL9 VPWR VSS bitcell
xcell_9_7 BL7 BLB7 WL9 VPWR VSS bitcell
xcell_9_8 BL8 BLB8 WL9 VPWR VSS bitcell
xcell_9_9 BL9 BLB9 WL9 VPWR VSS bitcell
xcell_9_10 BL10 BLB10 WL9 VPWR VSS bitcell
xcell_9_11 BL11 BLB11 WL9 VPWR VSS bitcell
xcell_9_12 BL12 BLB12 WL9 VPWR VSS bitcell
xcell_9_13 BL13 BLB13 WL9 VPWR VSS bitcell
xcell_9_14 BL14 BLB14 WL9 VPWR VSS bitcell
xcell_9_15 BL15 BLB15 WL9 VPWR VSS bitcell
xcell_10_0 BL0 BLB0 WL10 VPWR VSS bitcell
xcell_10_1 BL1 BLB1 WL10 VPWR VSS bitcell
xcell_10_2 BL2 BLB2 WL10 VPWR VSS bitcell
xcell_10_3 BL3 BLB3 WL10 VPWR VSS bitcell
xcell_10_4 BL4 BLB4 WL10 VPWR VSS bitcell
xcell_10_5 BL5 BLB5 WL10 VPWR VSS bitcell
xcell_10_6 BL6 BLB6 WL10 VPWR VSS bitcell
xcell_10_7 BL7 BLB7 WL10 VPWR VSS bitcell
xcell_10_8 BL8 BLB8 WL10 VPWR VSS bitcell
xcell_10_9 BL9 BLB9 WL10 VPWR VSS bitcell
xcell_10_10 BL10 BLB10 WL10 VPWR VSS bitcell
xcell_10_11 BL11 BLB11 WL10 VPWR VSS bitcell
xcell_10_12 BL12 BLB12 WL10 VPWR VSS bitcell
xcell_10_13 BL13 BLB13 WL10 VPWR VSS bitcell
xcell_10_14 BL14 BLB14 WL10 VPWR VSS bitcell
xcell_10_15 BL15 BLB15 WL10 VPWR VSS bitcell
xcell_11_0 BL0 BLB0 WL11 VPWR VSS bitcell
xcell_11_1 BL1 BLB1 WL11 VPWR VSS bitcell
xcell_11_2 BL2 BLB2 WL11 VPWR VSS bitcell
xcell_11_3 BL3 BLB3 WL11 VPWR VSS bitcell
xcell_11_4 BL4 BLB4 WL11 VPWR VSS bitcell
xcell_11_5 BL5 BLB5 WL11 VPWR VSS bitcell
xcell_11_6 BL6 BLB6 WL11 VPWR VSS bitcell
xcell_11_7 BL7 BLB7 WL11 VPWR VSS bitcell
xcell_11_8 BL8 BLB8 WL11 VPWR VSS bitcell
xcell_11_9 BL9 BLB9 WL11 VPWR VSS bitcell
xcell_11_10 BL10 BLB10 WL11 VPWR VSS bitcell
xcell_11_11 BL11 BLB11 WL11 VPWR VSS bitcell
xcell_11_12 BL12 BLB12 WL11 VPWR VSS bitcell
xcell_11_13 BL13 BLB13 WL11 VPWR VSS bitcell
xcell_11_14 BL14 BLB14 WL11 VPWR VSS bitcell
xcell_11_15 BL15 BLB15 WL11 VPWR VSS bitcell
xcell_12_0 BL0 BLB0 WL12 VPWR VSS bitcell
xcell_12_1 BL1 BLB1 WL12 VPWR VSS bitcell
xcell_12_2 BL2 BLB2 WL12 VPWR VSS bitcell
xcell_12_3 BL3 BLB3 WL12 VPWR VSS bitcell
xcell_12_4 BL4 BLB4 WL12 VPWR VSS bitcell
xcell_12_5 BL5 BLB5 WL12 VPWR VSS bitcell
xcell_12_6 BL6 BLB6 WL12 VPWR VSS bitcell
xcell_12_7 BL7 BLB7 WL12 VPWR VSS bitcell
xcell_12_8 BL8 BLB8 WL12 VPWR VSS bitcell
xcell_12_9 BL9 BLB9 WL12 VPWR VSS bitcell
xcell_12_10 BL10 BLB10 WL12 VPWR VSS bitcell
xcell_12_11 BL11 BLB11 WL12 VPWR VSS bitcell
xcell_12_12 BL12 BLB12 WL12 VPWR VSS bitcell
xcell_12_13 BL13 BLB13 WL12 VPWR VSS bitcell
xcell_12_14 BL14 BLB14 WL12 VPWR VSS bitcell
xcell_12_15 BL15 BLB15 WL12 VPWR VSS bitcell
xcell_13_0 BL0 BLB0 WL13 VPWR VSS bitcell
xcell_13_1 BL1 BLB1 WL13 VPWR VSS bitcell
xcell_13_2 BL2 BLB2 WL13 VPWR VSS bitcell
xcell_13_3 BL3 BLB3 WL13 VPWR VSS bitcell
xcell_13_4 BL4 BLB4 WL13 VPWR VSS bitcell
xcell_13_5 BL5 BLB5 WL13 VPWR VSS bitcell
xcell_13_6 BL6 BLB6 WL13 VPWR VSS bitcell
xcell_13_7 BL7 BLB7 WL13 VPWR VSS bitcell
xcell_13_8 BL8 BLB8 WL13 VPWR VSS bitcell
xcell_13_9 BL9 BLB9 WL13 VPWR VSS bitcell
xcell_13_10 BL10 BLB10 WL13 VPWR VSS bitcell
xcell_13_11 BL11 BLB11 WL13 VPWR VSS bitcell
xcell_13_12 BL12 BLB12 WL13 VPWR VSS bitcell
xcell_13_13 BL13 BLB13 WL13 VPWR VSS bitcell
xcell_13_14 BL14 BLB14 WL13 VPWR VSS bitcell
xcell_13_15 BL15 BLB15 WL13 VPWR VSS bitcell
xcell_14_0 BL0 BLB0 WL14 VPWR VSS bitcell
xcell_14_1 BL1 BLB1 WL14 VPWR VSS bitcell
xcell_14_2 BL2 BLB2 WL14 VPWR VSS bitcell
xcell_14_3 BL3 BLB3 WL14 VPWR VSS bitcell
xcell_14_4 BL4 BLB4 WL14 VPWR VSS bitcell
xcell_14_5 BL5 BLB5 WL14 VPWR VSS bitcell
xcell_14_6 BL6 BLB6 WL14 VPWR VSS bitcell
xcell_14_7 BL7 BLB7 WL14 VPWR VSS bitcell
xcell_14_8 BL8 BLB8 WL14 VPWR VSS bitcell
xcell_14_9 BL9 BLB9 WL14 VPWR VSS bitcell
xcell_14_10 BL10 BLB10 WL14 VPWR VSS bitcell
xcell_14_11 BL11 BLB11 WL14 VPWR VSS bitcell
xcell_14_12 BL12 BLB12 WL14 VPWR VSS bitcell
xcell_14_13 BL13 BLB13 WL14 VPWR VSS bitcell
xcell_14_14 BL14 BLB14 WL14 VPWR VSS bitcell
xcell_14_15 BL15 BLB15 WL14 VPWR VSS bitcell
xcell_15_0 BL0 BLB0 WL15 VPWR VSS bitcell
xcell_15_1 BL1 BLB1 WL15 VPWR VSS bitcell
xcell_15_2 BL2 BLB2 WL15 VPWR VSS bitcell
xcell_15_3 BL3 BLB3 WL15 VPWR VSS bitcell
xcell_15_4 BL4 BLB4 WL15 VPWR VSS bitcell
xcell_15_5 BL5 BLB5 WL15 VPWR VSS bitcell
xcell_15_6 BL6 BLB6 WL15 VPWR VSS bitcell
xcell_15_7 BL7 BLB7 WL15 VPWR VSS bitcell
xcell_15_8 BL8 BLB8 WL15 VPWR VSS bitcell
xcell_15_9 BL9 BLB9 WL15 VPWR VSS bitcell
xcell_15_10 BL10 BLB10 WL15 VPWR VSS bitcell
xcell_15_11 BL11 BLB11 WL15 VPWR VSS bitcell
xcell_15_12 BL12 BLB12 WL15 VPWR VSS bitcell
xcell_15_13 BL13 BLB13 WL15 VPWR VSS bitcell
xcell_15_14 BL14 BLB14 WL15 VPWR VSS bitcell
xcell_15_15 BL15 BLB15 WL15 VPWR VSS bitcell
.ends bitarray
