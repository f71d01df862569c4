* double-tail comparator yield, 20 mV of either sign decided within 5 ns
.param vd = 20m
.param side = 1
.param vcm = {vdd / 2}
.param vwin = {vcm + side * vd / 2}
.param vlose = {vcm - side * vd / 2}

xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
* the first evaluation decides the other way, so the judged one starts from the opposite state
vinp inp 0 pwl(0 {vlose} 9n {vlose} 9.1n {vwin})
vinn inn 0 pwl(0 {vwin} 9n {vwin} 9.1n {vlose})
cloadp outp 0 5f
cloadn outn 0 5f

.control
* a > in a control line is a redirection to a file, so comparisons are written gt, ge and lt
* a wrong or late output counts 0 and never ends the run
let resolved = 1
let half = 0
let t_limit = 0
foreach sign 1 -1
  alterparam side = $sign
  reset
  tran 5p 17.5n
  let half = v(vdd)[0] / 2
  meas tran t_clock when v(clk) = $&half rise = 2
  meas tran t_reset when v(clk) = $&half fall = 2
  let t_limit = t_clock + 5n
  if $sign gt 0
    let winner = v(outp)
    let loser = v(outn)
  else
    let winner = v(outn)
    let loser = v(outp)
  end
  meas tran winner_end find winner at = $&t_limit
  meas tran loser_peak max loser from = $&t_clock to = $&t_reset
  if (winner_end lt half) or (loser_peak ge half)
    echo "yield: sign $sign not decided correctly within 5 ns"
    let resolved = 0
  end
end
print resolved
.endc
.end
