* double-tail comparator energy per comparison at 1 mV, 100 MHz
.param vd = 1m
.param vcm = {vdd / 2}

xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vinp inp 0 {vcm + vd / 2}
vinn inn 0 {vcm - vd / 2}
cloadp outp 0 5f
cloadn outn 0 5f

.control
* a > in a control line is a redirection to a file, so comparisons are written gt, ge and lt
tran 5p 22n
let half = v(vdd)[0] / 2
meas tran t_clock when v(clk) = $&half rise = 2
meas tran t_reset when v(clk) = $&half fall = 2
meas tran winner_peak max v(outp) from = $&t_clock to = $&t_reset
meas tran loser_peak max v(outn) from = $&t_clock to = $&t_reset
* a cycle that was not decided for outp is no comparison, so its energy is not reported
if (winner_peak lt half) or (loser_peak ge half)
  echo "energy: the measured cycle was not decided for outp"
  quit 1
end
* the second full clock period, from the rising edge at 12 ns
meas tran charge integ i(vdd) from = 12n to = 22n
* an ideal clock source takes its gate charge back on the falling edge, so the charge it gives from
* the start of the rising edge to the start of the falling edge is counted, as a driver's pull-up would draw it from vdd
meas tran clock_charge integ i(vclk) from = 12n to = 17n
let per_comparison_fj = -(charge + clock_charge) * v(vdd)[0] * 1e15
print per_comparison_fj
.endc
.end
