* Trim search as the controller makes it, one bit a step from the reset code.
* Newton from a reset reaches the HBTs' self-heating NaN and then needs gmin
* stepping at every corner, and in some mismatch samples it found no operating
* point at all, so each op starts from gmin stepping (noopiter). The sparse
* solver lost the hold point of the model's cells deck at ss_cold, which KLU
* finds, while KLU lost the hold point of one hold-bench sample in ten that the
* sparse solver finds, so a deck that sets trim_klu gets KLU. reset clears
* both options, so they are set again after each.
let code = 0
let step = 32
while step >= 1
  let trial = code + step
  alterparam code = $&trial
  reset
  option noopiter
  if $?trim_klu
    option klu
  end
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
option noopiter
if $?trim_klu
  option klu
end
op
