* written by python3 -m phetile.cells.comparator_clock build/comparator_clock
.subckt comparator_clock clk clkb vdd vss
XCK1N clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_clock
