* double-tail comparator input offset, a bisection in one run
.param vd = 200m
.param vcm = {vdd / 2}

xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {vdd}
* each step holds the clock high for up to 20 ns, so a slow decision ends inside one evaluation
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)
vinp inp 0 {vcm + vd / 2}
vinn inn 0 {vcm - vd / 2}
cloadp outp 0 5f
cloadn outn 0 5f

.control
* a > in a control line is a redirection to a file, so comparisons are written gt, ge and lt
let supply = @vdd[dc]
let half = supply / 2
let done = 0.9 * supply
let low = -0.2
let high = 0.2
let step = 0
let ties = 0
let failed = 0

* every vector the loop sets is made here, because one first made after a tran lives in that tran's plot only
let input = 0
let last = 0
let p_end = 0
let n_end = 0
let p_peak = 0
let n_peak = 0
let p_up = 0
let n_up = 0
let decision = 0
while step lt 14
  if step eq 0
    let input = high
  else
    if step eq 1
      let input = low
    else
      let input = (low + high) / 2
    end
  end
  alterparam vd = $&input
  reset

  * the step ends once an output is well past VDD/2
  delete all
  stop when v(outp) gt $&done
  stop when v(outn) gt $&done
  tran 20p 21n
  let last = length(time) - 1
  let p_end = v(outp)[last]
  let n_end = v(outn)[last]
  let p_peak = vecmax(v(outp))
  let n_peak = vecmax(v(outn))
  let p_up = p_peak ge half
  let n_up = n_peak ge half
  * benches/offset_mismatch.py compares the threshold shifts of the first and the last step
  if step eq 0
    echo "mismatch: delvto at the first step"
    show m : delvto
  end

  * 1 outp, -1 outn, 0 undecided; a loser that crossed VDD/2 or a winner that fell back fails the sample
  let decision = 0
  if p_up and n_up
    echo "offset: both outputs crossed VDD/2 at step $&step"
    let failed = 1
    break
  end
  if p_up
    if p_end gt half
      let decision = 1
    else
      echo "offset: outp crossed VDD/2 and fell back at step $&step"
      let failed = 1
      break
    end
  end
  if n_up
    if n_end gt half
      let decision = -1
    else
      echo "offset: outn crossed VDD/2 and fell back at step $&step"
      let failed = 1
      break
    end
  end

  if step eq 0
    if decision ne 1
      echo "offset: +200 mV was not decided for outp"
      let failed = 1
      break
    end
  end
  if step eq 1
    if decision ne -1
      echo "offset: -200 mV was not decided for outn"
      let failed = 1
      break
    end
  end
  if step ge 2
    if decision eq 1
      let high = input
    end
    if decision eq -1
      let low = input
    end
    if decision eq 0
      * a tie ends the search only once the bracket is finer than 0.5 mV
      let ties = 1
      if (high - low) ge 0.5m
        echo "offset: undecided at step $&step with a bracket of $&(high - low) V"
        let failed = 1
      end
      break
    end
  end
  let step = step + 1
end

echo "mismatch: delvto at the last step"
show m : delvto
let input_mv = (low + high) / 2 * 1000
let bracket_mv = (high - low) * 1000
print input_mv
print bracket_mv
print ties
if failed
  quit 1
end
.endc
.end
