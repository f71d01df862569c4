* written by python3 -m phetile.cells.reset_switch build/reset_switch
.subckt reset_switch clkd dip din vdd
XRP dip clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN din clkd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends reset_switch
