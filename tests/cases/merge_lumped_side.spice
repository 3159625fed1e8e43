* four fingers of a trim unit, two of them turned round, and the shared strip given to the first
.subckt unit ct sl VSS
X1 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.6135 ps=6.38 w=0.42 l=0.15
X2 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0 ps=0 w=0.42 l=0.15
X3 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.1302 ps=1.46 w=0.42 l=0.15
C0 ct VSS 0.8f
.ends unit
