* written by python3 tests/cases/topologies/generate.py
* topology direct, schematic only
.subckt double_tail_comparator clk inp inn outp outn vdd vss
XCK1N clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1 tail clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XA1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XB1 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XA2 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XB2 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XD3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XB3 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XA3 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XB4 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
XA4 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=0.86 pd=4.56 ps=6.86
XD4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XRP dip clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRN din clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XT2 tail2 clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPP latp latn tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPN latn latp tail2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLNP latp latn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XLNN latn latp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XQP latp dip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN latn din vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPN senp latp latn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPP senp latp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPN outp senp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPP outp senp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNN senn latn latp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNP senn latn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONN outn senn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONP outn senn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends double_tail_comparator
