v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE AND EQUALIZE} -420 -1700 0 0 0.4 0.4 {}
T {restores a bitline after a full-swing
write within one precharge at ss_hot} -110 -1530 0 1 0.2 0.2 {}
T {restores a bitline after a full-swing
write within one precharge at ss_hot} 710 -1530 0 0 0.2 0.2 {}
T {half the precharge device, only
removes the residual split} 330 -1310 0 0 0.2 0.2 {}
T {ISOLATION} -420 -1300 0 0 0.4 0.4 {}
T {latch node follows the bitline within
the development time} -180 -1170 0 1 0.2 0.2 {}
T {latch node follows the bitline within
the development time} 780 -1170 0 0 0.2 0.2 {}
T {LATCH} -420 -1020 0 0 0.4 0.4 {}
T {short for gain, so the latch still
regenerates at the low common mode of sf_cold} -110 -940 0 1 0.2 0.2 {}
T {pair area for an untrimmed offset
sigma under 10 mV, and low overdrive
on the weak tail} -110 -760 0 1 0.2 0.2 {}
T {short for gain, so the latch still
regenerates at the low common mode of sf_cold} 710 -940 0 0 0.2 0.2 {}
T {pair area for an untrimmed offset
sigma under 10 mV, and low overdrive
on the weak tail} 710 -760 0 0 0.2 0.2 {}
T {weak tail keeps the pair overdrive
low, which narrows the trim step
spread} 400 -660 0 0 0.2 0.2 {}
T {MEMORY REMOVAL} 1200 -1100 0 0 0.4 0.4 {}
T {resets a fully discharged latch node
within one precharge} 1200 -920 0 1 0.2 0.2 {}
T {resets a fully discharged latch node
within one precharge} 1920 -830 0 0 0.2 0.2 {}
T {removes what the reset devices leave} 1340 -730 0 0 0.2 0.2 {}
T {recharges the tail node and its two
load gates within one precharge} 2330 -920 0 0 0.2 0.2 {}
T {Each driver is scaled with its bit weight. With one inv_1 on every bit, the MSB line bounced as the latch fired and step 0111 to 1000 was 3.0 mV
against 7.2 mV.} -400 -330 0 0 0.2 0.2 {}
T {A unit is a gate on the latch node with its channel on a code line, so it adds its gate capacitance only while that line is low. Each bit's units are
the fingers of one device per latch node, drawn beside the other node's.} -400 -280 0 0 0.2 0.2 {}
T {TRIM BIT 0} -400 -160 0 0 0.4 0.4 {}
T {one kit inv_1 of drive for the unit line} -420 215 0 0 0.2 0.2 {}
T {minimum gate, one step is two units} -160 370 0 0 0.2 0.2 {}
T {minimum gate, one step is two units} 240 370 0 0 0.2 0.2 {}
T {TRIM BIT 1} 600 -160 0 0 0.4 0.4 {}
T {twice bit 0 for twice the units} 580 215 0 0 0.2 0.2 {}
T {two units} 840 370 0 0 0.2 0.2 {}
T {two units} 1240 370 0 0 0.2 0.2 {}
T {TRIM BIT 2} 1600 -160 0 0 0.4 0.4 {}
T {four times bit 0 for four times the units} 1580 215 0 0 0.2 0.2 {}
T {four units} 1840 370 0 0 0.2 0.2 {}
T {four units} 2240 370 0 0 0.2 0.2 {}
T {TRIM BIT 3} 2600 -160 0 0 0.4 0.4 {}
T {eight times bit 0 for eight times the units} 2580 215 0 0 0.2 0.2 {}
T {eight units} 2840 370 0 0 0.2 0.2 {}
T {eight units} 3240 370 0 0 0.2 0.2 {}
T {TRIM HALF STEP} 3600 -160 0 0 0.4 0.4 {}
T {one unit, as bit 0} 3580 215 0 0 0.2 0.2 {}
T {one unit on SL shifts every decision
by half a step} 3840 370 0 0 0.2 0.2 {}
T {never on, balances the overlap of the
half-step unit} 4240 370 0 0 0.2 0.2 {}
T {LATCH NODE LOAD} 2900 -1180 0 0 0.4 0.4 {}
T {The first load pair has its channel on the tail node rather than VSS. Its share of the node load then grows
with the pair overdrive at firing, which narrows the spread of the trim step over the corners (1.48 against
1.63 with both pairs on VSS and a strong tail).} 2900 -1130 0 0 0.2 0.2 {}
T {bootstrapped share of the node load} 3020 -830 0 0 0.2 0.2 {}
T {bootstrapped share of the node load} 3420 -830 0 0 0.2 0.2 {}
T {short against the extracted node
wiring, for 42 mV of reach at fs_hot} 3740 -815 0 0 0.2 0.2 {}
T {short against the extracted node
wiring, for 42 mV of reach at fs_hot} 4040 -815 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 2900 -1720 0 0 0.4 0.4 {}
T {drives one isolation cell input} 3120 -1610 0 0 0.2 0.2 {}
T {threshold below half supply, so the
common-mode dip at firing does not
raise both outputs} 3120 -1490 0 0 0.2 0.2 {}
T {drives one isolation cell input} 3620 -1610 0 0 0.2 0.2 {}
T {threshold below half supply, so the
common-mode dip at firing does not
raise both outputs} 3620 -1490 0 0 0.2 0.2 {}
T {WRITE DRIVER} 1250 -1720 0 0 0.4 0.4 {}
T {only holds DB high} 1450 -1610 0 1 0.2 0.2 {}
T {sinks BLB through the write device
when D is 1} 1450 -1490 0 1 0.2 0.2 {}
T {only holds DT high} 1950 -1610 0 1 0.2 0.2 {}
T {sinks BL through the write device when
D is 0} 1950 -1490 0 1 0.2 0.2 {}
T {pulls the bitline low enough to flip a
cell at fs_hot} 1860 -1310 0 0 0.2 0.2 {}
T {pulls the bitline low enough to flip a
cell at fs_hot} 2370 -1310 0 0 0.2 0.2 {}
N 0 -1530 0 -1500 {}
N 0 -1530 0 -1560 {}
N 600 -1530 600 -1500 {}
N 600 -1530 600 -1560 {}
N 40 -1500 560 -1500 {}
N 300 -1500 300 -1580 {}
N 300 -1580 220 -1580 {}
N 300 -1410 300 -1430 {}
N 300 -1430 600 -1430 {}
N 300 -1350 300 -1330 {}
N 300 -1330 0 -1330 {}
N 260 -1380 220 -1380 {}
N 220 -1380 220 -1500 {}
N 300 -1380 400 -1380 {}
N 0 -1470 0 -1180 {}
N 600 -1470 600 -1180 {}
N 0 -1250 -80 -1250 {}
N 600 -1250 680 -1250 {}
N 0 -1150 -100 -1150 {}
N 600 -1150 700 -1150 {}
N 40 -1150 560 -1150 {}
N 300 -1150 300 -1220 {}
N 300 -1220 220 -1220 {}
N 0 -930 0 -900 {}
N 0 -930 0 -960 {}
N 0 -870 0 -810 {}
N 40 -900 40 -780 {}
N 0 -780 -100 -780 {}
N 0 -750 0 -710 {}
N 600 -930 600 -900 {}
N 600 -930 600 -960 {}
N 600 -870 600 -810 {}
N 560 -900 560 -780 {}
N 600 -780 700 -780 {}
N 600 -750 600 -710 {}
N 0 -960 600 -960 {}
N 300 -960 300 -990 {}
N 0 -710 600 -710 {}
N 300 -670 300 -710 {}
N 300 -640 300 -610 {}
N 300 -610 300 -580 {}
N 260 -640 180 -640 {}
N 40 -850 600 -850 {}
N 560 -830 0 -830 {}
N 0 -1120 0 -1090 {}
N 0 -1090 -330 -1090 {}
N -330 -1090 -330 -830 {}
N -330 -830 0 -830 {}
N 600 -1120 600 -1090 {}
N 600 -1090 930 -1090 {}
N 930 -1090 930 -850 {}
N 930 -850 600 -850 {}
N 1300 -930 1300 -900 {}
N 1300 -930 1300 -960 {}
N 1900 -930 1900 -900 {}
N 1900 -930 1900 -960 {}
N 2250 -930 2250 -900 {}
N 2250 -930 2250 -960 {}
N 1340 -900 1860 -900 {}
N 1300 -870 1300 -720 {}
N 1900 -870 1900 -720 {}
N 1600 -830 1600 -850 {}
N 1600 -850 1900 -850 {}
N 1600 -770 1600 -750 {}
N 1600 -750 1300 -750 {}
N 1560 -800 1520 -800 {}
N 1520 -800 1520 -900 {}
N 1600 -800 1700 -800 {}
N 1600 -900 1600 -1000 {}
N 1400 -1000 2150 -1000 {}
N 2150 -1000 2150 -900 {}
N 2150 -900 2210 -900 {}
N 2250 -870 2250 -840 {}
N -280 -30 -280 0 {}
N -280 120 -280 150 {}
N -280 -30 -280 -60 {}
N -280 150 -280 180 {}
N -280 30 -280 90 {}
N -320 0 -320 120 {}
N 120 -30 120 0 {}
N 120 120 120 150 {}
N 120 -30 120 -60 {}
N 120 150 120 180 {}
N 120 30 120 90 {}
N 80 0 80 120 {}
N -320 60 -400 60 {}
N -280 60 -50 60 {}
N -50 60 80 60 {}
N 120 60 350 60 {}
N -50 270 -50 60 {}
N -50 330 -50 350 {}
N -50 350 -160 350 {}
N -160 350 -160 60 {}
N -50 300 50 300 {}
N 350 270 350 60 {}
N 350 330 350 350 {}
N 350 350 240 350 {}
N 240 350 240 60 {}
N 350 300 450 300 {}
N 720 -30 720 0 {}
N 720 120 720 150 {}
N 720 -30 720 -60 {}
N 720 150 720 180 {}
N 720 30 720 90 {}
N 680 0 680 120 {}
N 1120 -30 1120 0 {}
N 1120 120 1120 150 {}
N 1120 -30 1120 -60 {}
N 1120 150 1120 180 {}
N 1120 30 1120 90 {}
N 1080 0 1080 120 {}
N 680 60 600 60 {}
N 720 60 950 60 {}
N 950 60 1080 60 {}
N 1120 60 1350 60 {}
N 950 270 950 60 {}
N 950 330 950 350 {}
N 950 350 840 350 {}
N 840 350 840 60 {}
N 950 300 1050 300 {}
N 1350 270 1350 60 {}
N 1350 330 1350 350 {}
N 1350 350 1240 350 {}
N 1240 350 1240 60 {}
N 1350 300 1450 300 {}
N 1720 -30 1720 0 {}
N 1720 120 1720 150 {}
N 1720 -30 1720 -60 {}
N 1720 150 1720 180 {}
N 1720 30 1720 90 {}
N 1680 0 1680 120 {}
N 2120 -30 2120 0 {}
N 2120 120 2120 150 {}
N 2120 -30 2120 -60 {}
N 2120 150 2120 180 {}
N 2120 30 2120 90 {}
N 2080 0 2080 120 {}
N 1680 60 1600 60 {}
N 1720 60 1950 60 {}
N 1950 60 2080 60 {}
N 2120 60 2350 60 {}
N 1950 270 1950 60 {}
N 1950 330 1950 350 {}
N 1950 350 1840 350 {}
N 1840 350 1840 60 {}
N 1950 300 2050 300 {}
N 2350 270 2350 60 {}
N 2350 330 2350 350 {}
N 2350 350 2240 350 {}
N 2240 350 2240 60 {}
N 2350 300 2450 300 {}
N 2720 -30 2720 0 {}
N 2720 120 2720 150 {}
N 2720 -30 2720 -60 {}
N 2720 150 2720 180 {}
N 2720 30 2720 90 {}
N 2680 0 2680 120 {}
N 3120 -30 3120 0 {}
N 3120 120 3120 150 {}
N 3120 -30 3120 -60 {}
N 3120 150 3120 180 {}
N 3120 30 3120 90 {}
N 3080 0 3080 120 {}
N 2680 60 2600 60 {}
N 2720 60 2950 60 {}
N 2950 60 3080 60 {}
N 3120 60 3350 60 {}
N 2950 270 2950 60 {}
N 2950 330 2950 350 {}
N 2950 350 2840 350 {}
N 2840 350 2840 60 {}
N 2950 300 3050 300 {}
N 3350 270 3350 60 {}
N 3350 330 3350 350 {}
N 3350 350 3240 350 {}
N 3240 350 3240 60 {}
N 3350 300 3450 300 {}
N 3720 -30 3720 0 {}
N 3720 120 3720 150 {}
N 3720 -30 3720 -60 {}
N 3720 150 3720 180 {}
N 3720 30 3720 90 {}
N 3680 0 3680 120 {}
N 3680 60 3600 60 {}
N 3720 60 3950 60 {}
N 3950 270 3950 60 {}
N 3950 330 3950 350 {}
N 3950 350 3840 350 {}
N 3840 350 3840 60 {}
N 3950 300 4050 300 {}
N 4350 270 4350 200 {}
N 4350 330 4350 350 {}
N 4350 350 4240 350 {}
N 4240 350 4240 200 {}
N 4350 300 4450 300 {}
N 4240 200 4350 200 {}
N 4300 200 4300 170 {}
N 3120 -930 3120 -1000 {}
N 3120 -870 3120 -850 {}
N 3120 -850 3010 -850 {}
N 3010 -850 3010 -1000 {}
N 3120 -900 3220 -900 {}
N 3520 -930 3520 -1000 {}
N 3520 -870 3520 -850 {}
N 3520 -850 3410 -850 {}
N 3410 -850 3410 -1000 {}
N 3520 -900 3620 -900 {}
N 2900 -1000 3520 -1000 {}
N 3820 -930 3820 -870 {}
N 3820 -870 3820 -840 {}
N 4120 -930 4120 -870 {}
N 4120 -870 4120 -840 {}
N 3020 -1630 3020 -1600 {}
N 3020 -1480 3020 -1450 {}
N 3020 -1630 3020 -1660 {}
N 3020 -1450 3020 -1420 {}
N 3020 -1570 3020 -1510 {}
N 2980 -1600 2980 -1480 {}
N 2980 -1540 2900 -1540 {}
N 3020 -1540 3140 -1540 {}
N 3520 -1630 3520 -1600 {}
N 3520 -1480 3520 -1450 {}
N 3520 -1630 3520 -1660 {}
N 3520 -1450 3520 -1420 {}
N 3520 -1570 3520 -1510 {}
N 3480 -1600 3480 -1480 {}
N 3480 -1540 3400 -1540 {}
N 3520 -1540 3640 -1540 {}
N 1520 -1630 1520 -1600 {}
N 1520 -1480 1520 -1450 {}
N 1520 -1630 1520 -1660 {}
N 1520 -1450 1520 -1420 {}
N 1520 -1570 1520 -1510 {}
N 1480 -1600 1480 -1480 {}
N 2020 -1630 2020 -1600 {}
N 2020 -1480 2020 -1450 {}
N 2020 -1630 2020 -1660 {}
N 2020 -1450 2020 -1420 {}
N 2020 -1570 2020 -1510 {}
N 1980 -1600 1980 -1480 {}
N 1480 -1540 1400 -1540 {}
N 1520 -1540 1980 -1540 {}
N 2020 -1540 2200 -1540 {}
N 2200 -1540 2200 -1330 {}
N 1700 -1540 1700 -1330 {}
N 1700 -1270 1700 -1240 {}
N 1700 -1300 1800 -1300 {}
N 1660 -1300 1620 -1300 {}
N 1620 -1300 1620 -1200 {}
N 2200 -1270 2200 -1240 {}
N 2200 -1300 2300 -1300 {}
N 2160 -1300 2120 -1300 {}
N 2120 -1300 2120 -1200 {}
N 1400 -1200 2120 -1200 {}
C {iopin.sym} -80 -1250 0 1 {name=p1 lab=BL}
C {iopin.sym} 680 -1250 0 0 {name=p2 lab=BLB}
C {ipin.sym} 220 -1580 0 0 {name=p3 lab=PRE_B}
C {ipin.sym} 220 -1220 0 0 {name=p4 lab=ISO_B}
C {ipin.sym} 180 -640 0 0 {name=p5 lab=SAE}
C {ipin.sym} 1400 -1200 0 0 {name=p6 lab=WEN}
C {ipin.sym} 1400 -1540 0 0 {name=p7 lab=D}
C {ipin.sym} -400 60 0 0 {name=p8 lab=C0}
C {ipin.sym} 600 60 0 0 {name=p9 lab=C1}
C {ipin.sym} 1600 60 0 0 {name=p10 lab=C2}
C {ipin.sym} 2600 60 0 0 {name=p11 lab=C3}
C {ipin.sym} 3600 60 0 0 {name=p12 lab=HALF}
C {opin.sym} 3140 -1540 0 0 {name=p13 lab=Q}
C {opin.sym} 3640 -1540 0 0 {name=p14 lab=QB}
C {iopin.sym} 300 -990 0 0 {name=p15 lab=VDDP}
C {iopin.sym} 300 -580 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1500 0 1 {name=pre_bl W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1500 0 0 {name=pre_blb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -1380 0 0 {name=eq_bl W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1150 0 1 {name=iso_bl W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1150 0 0 {name=iso_blb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -780 0 1 {name=pd_l W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -780 0 0 {name=pd_r W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -900 0 1 {name=pu_l W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -900 0 0 {name=pu_r W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -640 0 0 {name=tail W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -900 0 1 {name=rst_l W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -900 0 0 {name=rst_r W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -800 0 0 {name=eq_sl W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2230 -900 0 0 {name=rst_tail W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=code_n0 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=code_p0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=true_n0 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=true_p0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=code_n1 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=code_p1 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=true_n1 W=1.3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=true_p1 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=code_n2 W=2.6 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=code_p2 W=4 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=true_n2 W=2.6 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=true_p2 W=4 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=code_n3 W=5.2 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=code_p3 W=8 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 120 0 0 {name=true_n3 W=5.2 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=true_p3 W=8 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 120 0 0 {name=half_n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=half_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 300 0 0 {name=unit_l0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -70 300 0 0 {name=unit_r0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 300 0 0 {name=unit_l1 W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 930 300 0 0 {name=unit_r1 W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 300 0 0 {name=unit_l2 W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 300 0 0 {name=unit_r2 W=1.68 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3330 300 0 0 {name=unit_l3 W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2930 300 0 0 {name=unit_r3 W=3.36 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3930 300 0 0 {name=unit_half W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4330 300 0 0 {name=unit_dummy W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -900 0 0 {name=load_l W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -900 0 0 {name=load_r W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -900 0 0 {name=fix_l W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -900 0 0 {name=fix_r W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1480 0 0 {name=out_qn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1600 0 0 {name=out_qp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -1480 0 0 {name=out_qbn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1600 0 0 {name=out_qbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1480 0 0 {name=wd_dbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1600 0 0 {name=wd_dbp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1480 0 0 {name=wd_dtn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1600 0 0 {name=wd_dtp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -1300 2 1 {name=wr_bl W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -1300 2 1 {name=wr_blb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -1560 0 0 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 600 -1560 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 400 -1380 0 1 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -100 -1150 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 700 -1150 0 1 {name=l5 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -100 -780 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -780 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 150 -710 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -200 -830 0 0 {name=l9 sig_type=std_logic lab=SL}
C {lab_wire.sym} 860 -850 0 0 {name=l10 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1300 -960 0 0 {name=l11 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1900 -960 0 1 {name=l12 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2250 -960 0 1 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1300 -720 0 0 {name=l14 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1900 -720 0 1 {name=l15 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1700 -800 0 1 {name=l16 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1400 -1000 0 0 {name=l17 sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 2250 -840 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -280 -60 0 1 {name=l19 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -280 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l21 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 120 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -180 60 0 0 {name=l23 sig_type=std_logic lab=CB0}
C {lab_wire.sym} 220 60 0 0 {name=l24 sig_type=std_logic lab=CT0}
C {lab_pin.sym} -90 300 0 0 {name=l25 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 50 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 300 0 0 {name=l27 sig_type=std_logic lab=SL}
C {lab_pin.sym} 450 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l29 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 720 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -60 0 1 {name=l31 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1120 180 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 820 60 0 0 {name=l33 sig_type=std_logic lab=CB1}
C {lab_wire.sym} 1220 60 0 0 {name=l34 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 910 300 0 0 {name=l35 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1050 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 300 0 0 {name=l37 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1450 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -60 0 1 {name=l39 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1720 180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -60 0 1 {name=l41 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2120 180 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1820 60 0 0 {name=l43 sig_type=std_logic lab=CB2}
C {lab_wire.sym} 2220 60 0 0 {name=l44 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1910 300 0 0 {name=l45 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2050 300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2310 300 0 0 {name=l47 sig_type=std_logic lab=SL}
C {lab_pin.sym} 2450 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -60 0 1 {name=l49 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2720 180 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -60 0 1 {name=l51 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3120 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2820 60 0 0 {name=l53 sig_type=std_logic lab=CB3}
C {lab_wire.sym} 3220 60 0 0 {name=l54 sig_type=std_logic lab=CT3}
C {lab_pin.sym} 2910 300 0 0 {name=l55 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3050 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3310 300 0 0 {name=l57 sig_type=std_logic lab=SL}
C {lab_pin.sym} 3450 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -60 0 1 {name=l59 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3720 180 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3820 60 0 0 {name=l61 sig_type=std_logic lab=HALF_B}
C {lab_pin.sym} 3910 300 0 0 {name=l62 sig_type=std_logic lab=SL}
C {lab_pin.sym} 4050 300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4310 300 0 0 {name=l64 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 4450 300 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 170 0 1 {name=l66 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3080 -900 0 0 {name=l67 sig_type=std_logic lab=SL}
C {lab_pin.sym} 3220 -900 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 -900 0 0 {name=l69 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3620 -900 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -1000 0 0 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3820 -840 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 -900 0 0 {name=l73 sig_type=std_logic lab=SL}
C {lab_pin.sym} 4120 -840 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 -900 0 0 {name=l75 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3020 -1660 0 1 {name=l76 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3020 -1420 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -1540 0 0 {name=l78 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3520 -1660 0 1 {name=l79 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3520 -1420 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 -1540 0 0 {name=l81 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1520 -1660 0 1 {name=l82 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1520 -1420 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1660 0 1 {name=l84 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2020 -1420 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1640 -1540 0 0 {name=l86 sig_type=std_logic lab=DB}
C {lab_wire.sym} 2140 -1540 0 0 {name=l87 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1700 -1240 0 1 {name=l88 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1800 -1300 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -1240 0 1 {name=l90 sig_type=std_logic lab=BL}
C {lab_pin.sym} 2300 -1300 0 1 {name=l91 sig_type=std_logic lab=VSS}
