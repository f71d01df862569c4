* written by python3 -m phetile.cells.reset_switch build/reset_switch
.subckt reset_switch clkd dip din vdd
XRP dip clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN din clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends reset_switch
