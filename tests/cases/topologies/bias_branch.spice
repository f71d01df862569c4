* written by python3 tests/cases/topologies/generate.py
* written by the bias study
.subckt bias_branch vdd vss vbp vbn
XYR1 vbp vdd vbs1 vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYR2 vbs1 vdd vbs2 vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYR3 vbs2 vdd vbs3 vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYR4 vbs3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYCN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_branch
