* a subcircuit that is never closed
.subckt fingers a b g h VSS
X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=0.9 w=0.5 l=0.15
C0 a VSS 1.25f
X2 b g a VSS sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.6 as=0.3 ps=2.3 w=0.5 l=0.15
X3 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.09 ps=0.9 w=0.5 l=0.15
X4 a h b VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=0.9 w=0.5 l=0.15
C1 g h 0.5f
C2 b VSS 2.5f
