* written by python3 -m phetile.cells.input_pair build/input_pair
* pattern DABABD/DBABAD
* common centroid: A at x 6.490 y 5.900 um, B at x 6.490 y 5.900 um
.subckt input_pair dip din inp inn tail vss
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
.ends input_pair
