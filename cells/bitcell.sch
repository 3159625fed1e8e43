v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STORAGE LATCH} -150 -380 0 0 0.4 0.4 {}
T {ACCESS} -560 -180 0 0 0.4 0.4 {}
T {minimum hvt pull-up: weakest against
the access device at fs_hot, lowest
hold leakage} -150 -290 0 0 0.2 0.2 {}
T {minimum hvt pull-up: weakest against
the access device at fs_hot, lowest
hold leakage} 250 -290 0 0 0.2 0.2 {}
T {cell ratio 2 over the access device,
for read stability at ff_hot} -150 250 0 0 0.2 0.2 {}
T {cell ratio 2 over the access device,
for read stability at ff_hot} 290 250 0 0 0.2 0.2 {}
T {minimum access device sets the read
current and the bitline split} -340 -100 0 1 0.2 0.2 {}
T {minimum access device sets the read
current and the bitline split} 740 -100 0 0 0.2 0.2 {}
N 0 -180 0 -150 {}
N 0 150 0 180 {}
N 0 -120 0 120 {}
N 40 -150 40 150 {}
N 400 -180 400 -150 {}
N 400 150 400 180 {}
N 400 -120 400 120 {}
N 360 -150 360 150 {}
N 0 -180 0 -210 {}
N 400 -180 400 -210 {}
N 0 -210 400 -210 {}
N 0 180 0 210 {}
N 400 180 400 210 {}
N 0 210 400 210 {}
N 40 -20 400 -20 {}
N 360 20 0 20 {}
N -230 -30 -230 0 {}
N -230 0 0 0 {}
N 630 -30 630 0 {}
N 630 0 400 0 {}
N -230 -60 -130 -60 {}
N 630 -60 530 -60 {}
N -230 -90 -230 -300 {}
N 630 -90 630 -300 {}
N -270 -60 -320 -60 {}
N -320 -60 -320 330 {}
N 670 -60 720 -60 {}
N 720 -60 720 330 {}
N -420 330 720 330 {}
N 200 -210 200 -240 {}
N 200 210 200 240 {}
C {iopin.sym} -230 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} 630 -300 0 0 {name=p2 lab=BLB}
C {ipin.sym} -420 330 0 0 {name=p3 lab=WL}
C {iopin.sym} 200 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 150 0 1 {name=pd_t W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 150 0 0 {name=pd_b W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 20 -150 0 1 {name=pu_t W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 -150 0 0 {name=pu_b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -250 -60 0 0 {name=pg_t W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 650 -60 0 1 {name=pg_b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_wire.sym} 400 -80 0 0 {name=l2 sig_type=std_logic lab=TB}
C {lab_pin.sym} -130 -60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -60 0 0 {name=l4 sig_type=std_logic lab=VSS}
