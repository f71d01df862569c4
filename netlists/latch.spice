* written by python3 -m phetile.cells.latch build/latch
.subckt latch clkb dip din latp latn vdd vss
XT2 tail2 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPP latp latn tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPN latn latp tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLNP latp latn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNN latn latp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP latp dip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XQN latn din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends latch
