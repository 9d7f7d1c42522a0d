* core, extracted by Magic
.subckt core inp inn xp xn tap vss
Cw0 dp dn 1.5e-15
X0 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt pd=2.29 as=0.145 ps=1.1 w=2 l=0.35
X1 tail inp dp vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35
X3 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.145 ps=1.1 w=2 l=0.35
X4 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X9 xp tap vss sky130_fd_pr__res_high_po_5p73 l=1.5
.ends core
