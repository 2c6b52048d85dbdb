* Trim search as the controller makes it, one bit a step from the reset code.
* The sparse solver lost the hold point of the model's cells deck at ss_cold,
* which KLU finds, while KLU lost the hold point of one hold-bench sample in ten
* that the sparse solver finds, so a deck that sets trim_klu gets KLU.
let code = 0
let step = 32
while step >= 1
  let trial = code + step
  alterparam code = $&trial
  reset
  .include benches/op_start.inc
  op
  if v(cmp) < v(half)
    let code = trial
  end
  let step = step / 2
end
echo "trim_code = $&code"

* HOLD
* done rises after the last bit, so the figures that follow are taken with
* the replica and comparator off
alterparam code = $&code
alterparam done = 1
reset
.include benches/op_start.inc
op
