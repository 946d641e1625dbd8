* ---------------------------------------------------------------------------
* constraint_bisection.sp  Bisection between a passing and a failing end
* ---------------------------------------------------------------------------
* Ends are counted in steps of the final resolution, so the state kept in
* set variables across trials is a whole number that prints exactly
let bisect = ${bisect}
if bisect eq 1
  if $$low_pass eq 1
    set pass_end = 0
    set fail_end = ${last}
  else
    set pass_end = ${last}
    set fail_end = 0
  end
  let step = 0
  repeat ${steps}
    let step = step + 1
    let mid = floor(($$pass_end + $$fail_end) / 2)
    echo RESULT mid_$$&step $$&mid
${trial}
  end
  echo RESULT pass_end $$pass_end
  echo RESULT fail_end $$fail_end
end
