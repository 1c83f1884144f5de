* three fingers of one device, one of them turned round, a second device and two wires
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.25
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.25
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.25
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X4 D S B sky130_fd_pr__res_high_po_0p35 l=10
C0 D B 1e-15
C1 G S 2e-15
.ends cell
