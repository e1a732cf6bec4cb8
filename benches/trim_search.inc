* the code whose unity-gain frequency lands nearest fs/2pi, from one run at code 3
let target = 32e6/(2*pi)
ac dec 40 1meg 40meg
let gain = db(v(x1p) - v(x1n))
meas ac ugf_code3 when gain=0
let best = 0
let best_error = 1e9
let code = 0
while code < 8
  let guess = abs(ugf_code3/(0.7 + 0.1*code)/target - 1)
  if guess < best_error
    let best_error = guess
    let best = code
  end
  let code = code + 1
end
* vectors live in the current plot, so the code is carried across the reset as a variable
set trim_best = $&best
alterparam trim_code = $trim_best
reset
ac dec 40 1meg 40meg
let gain = db(v(x1p) - v(x1n))
meas ac ugf_trimmed when gain=0
let trim_code = $trim_best
let ugf_error_pct = (ugf_trimmed/target - 1)*100
