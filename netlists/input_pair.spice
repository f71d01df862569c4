* written by python3 -m phetile.cells.input_pair build/input_pair
.subckt input_pair dip din inp inn tail vss
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=0.56 ps=2.66
XA1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=0.56 ps=1.61
XB1 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=0.56 ps=0.56
XA2 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=0.56 ps=0.56
XB2 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=0.56 ps=1.61
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=0.56 ps=2.66
XD3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=0.56 ps=2.66
XB3 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=0.56 ps=1.61
XA3 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=0.56 ps=0.56
XB4 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=0.56 ps=0.56
XA4 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=0.56 ps=1.61
XD4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=0.56 ps=2.66
.ends input_pair
