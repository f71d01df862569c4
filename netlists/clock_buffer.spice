* written by python3 -m phetile.cells.clock_buffer build/clock_buffer
.subckt clock_buffer clk clkb clkd vdd vss
XCK1N clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK2N clkd clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK2P clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends clock_buffer
