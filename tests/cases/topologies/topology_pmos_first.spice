* written by python3 tests/cases/topologies/generate.py
* topology pmos_first, schematic only
.subckt double_tail_comparator clk inp inn outp outn vdd vss
XCK1N clka clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK1P clka clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK2N clkd clka vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK2P clkd clka vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK3N clkb clkd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK3P clkb clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1 tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XA1 dip inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XB1 din inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XA2 dip inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XB2 din inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XB3 din inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XA3 dip inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XB4 din inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XA4 dip inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XRP dip clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRN din clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XIP supp din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNP latp latn supp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLPP latp latn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQP latp din vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN supn dip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNN latn latp supn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLPN latn latp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN latn dip vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOPN outp latp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPP outp latp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XONN outn latn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONP outn latn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends double_tail_comparator
