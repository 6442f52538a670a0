.control
* Search as the SAR does, keeping a bit while the output is below zero. With an exact
* comparator both searches land on the same code c, and the SAR applies c + 0.5 through
* its half-weight bit.
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  op
  let out = v(outp) - v(outm)
  if out < 0
    let code = trial
  end
  let bit = bit / 2
end
let trim_code = code + 0.5
print trim_code
alterparam code = $&trim_code
reset
.endc
