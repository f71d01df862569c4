* double-tail comparator recovery from a full-scale input, the next comparison of the other sign
.param vd = 20m
.param side = 1
.param vcm = {vdd / 2}
.param vfirstp = {vdd * (1 + side) / 2}
.param vfirstn = {vdd * (1 - side) / 2}
.param vnextp = {vcm - side * vd / 2}
.param vnextn = {vcm + side * vd / 2}

xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
* full scale through the first evaluation and 2 ns of reset, then the other sign, as the decision deck switches
vinp inp 0 pwl(0 {vfirstp} 9n {vfirstp} 9.1n {vnextp})
vinn inn 0 pwl(0 {vfirstn} 9n {vfirstn} 9.1n {vnextn})
cloadp outp 0 5f
cloadn outn 0 5f

.control
* a > in a control line is a redirection to a file, so comparisons are written gt, ge and lt
* a missed case counts 0 and never ends the run, so every case is printed
let edge_fraction = 0
let correct = 1
let half = 0
foreach size 20m 1m
  alterparam vd = $size
  foreach sign 1 -1
    alterparam side = $sign
    reset
    tran 5p 17.5n
    let half = v(vdd)[0] / 2
    meas tran t_clock when v(clk) = $&half rise = 2
    meas tran t_reset when v(clk) = $&half fall = 2
    meas tran p_edge find v(outp) at = $&t_clock
    meas tran n_edge find v(outn) at = $&t_clock
    if (p_edge ge half) or (n_edge ge half)
      echo "recovery: an output is above VDD/2 at the clock edge after full scale of sign $sign, next input $size"
    end
    if p_edge / (2 * half) gt edge_fraction
      let edge_fraction = p_edge / (2 * half)
    end
    if n_edge / (2 * half) gt edge_fraction
      let edge_fraction = n_edge / (2 * half)
    end

    * the first input's sign loses the next comparison
    if $sign gt 0
      let winner = v(outn)
      let loser = v(outp)
    else
      let winner = v(outp)
      let loser = v(outn)
    end
    meas tran winner_peak max winner from = $&t_clock to = $&t_reset
    meas tran loser_peak max loser from = $&t_clock to = $&t_reset
    if (winner_peak lt half) or (loser_peak ge half)
      echo "recovery: the comparison after full scale of sign $sign, next input $size, is not decided correctly"
      let correct = 0
    else
      meas tran t_win when winner = $&half rise = 1 from = $&t_clock
      let time_ns = (t_win - t_clock) * 1e9
      print time_ns
    end
  end
end
print edge_fraction
print correct
.endc
.end
