* double-tail comparator decision time at 1 mV of either sign
.param vd = 1m
.param side = 1
.param vcm = {vdd / 2}
.param vwin = {vcm + side * vd / 2}
.param vlose = {vcm - side * vd / 2}

xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
* the first evaluation decides the other way, so the timed one starts from the opposite state
vinp inp 0 pwl(0 {vlose} 9n {vlose} 9.1n {vwin})
vinn inn 0 pwl(0 {vwin} 9n {vwin} 9.1n {vlose})
cloadp outp 0 5f
cloadn outn 0 5f

.control
* a > in a control line is a redirection to a file, so comparisons are written gt, ge and lt
let failures = 0
foreach sign 1 -1
  alterparam side = $sign
  reset
  tran 5p 17.5n
  let half = v(vdd)[0] / 2
  meas tran t_clock when v(clk) = $&half rise = 2
  meas tran t_reset when v(clk) = $&half fall = 2
  if $sign gt 0
    let winner = v(outp)
    let loser = v(outn)
  else
    let winner = v(outn)
    let loser = v(outp)
  end
  meas tran winner_peak max winner from = $&t_clock to = $&t_reset
  meas tran loser_peak max loser from = $&t_clock to = $&t_reset
  if loser_peak ge half
    echo "decision: the losing output crossed VDD/2 for sign $sign"
    let failures = failures + 1
  else
    if winner_peak lt half
      echo "decision: no output crossed VDD/2 before reset for sign $sign"
      let failures = failures + 1
    else
      meas tran t_win when winner = $&half rise = 1 from = $&t_clock
      let time_ns = (t_win - t_clock) * 1e9
      print time_ns
    end
  end
end
if failures gt 0
  quit 1
end
.endc
.end
