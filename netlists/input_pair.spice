* written by python3 -m phetile.cells.input_pair build/input_pair
* pattern DABABD/DBABAD
* common centroid: A at x 8.350 y 5.465 um, B at x 8.350 y 5.465 um
.subckt input_pair dip din inp inn tail vss
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=2.06 ps=4.16
XA1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=2.06 ps=3.11
XB1 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=2.06 ps=2.06
XA2 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=2.06 ps=2.06
XB2 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=2.06 ps=3.11
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=2.06 ps=4.16
XD3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=2.06 ps=4.16
XB3 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=2.06 ps=3.11
XA3 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=2.06 ps=2.06
XB4 din inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.21 pd=2.06 ps=2.06
XA4 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.3225 pd=2.06 ps=3.11
XD4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=1.5 nf=2 ad=0.21 as=0.435 pd=2.06 ps=4.16
.ends input_pair
