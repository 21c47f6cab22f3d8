* limiter, extracted by Magic
.subckt cell a b vdd vss
X0 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X2 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X4 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X5 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X6 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X7 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X8 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X20 a b tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=3 l=0.15
X21 a b tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=3 l=0.15
X30 vdd a vss sky130_fd_pr__res_high_po_1p41 l=10.33
C0 a vss 1.2f
.ends
