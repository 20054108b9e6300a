* one trim bank driven at its output with its vg side held, and a replica of Rin, all at 0.6 V
vprobe probe_top 0 dc 0.6 ac 1
xprobe_c probe_top probe_vg trim0 trim1 trim2 0 cap_trim
vprobe_vg probe_vg 0 0.6
vprobe_r probe_r 0 dc 0.6 ac 1
xprobe_r probe_r 0 0 integrator1_rin

.control
* the code whose Rin C1 lands nearest T/w1
let rcs = vector(8)
let rc_nominal = 7.8125e-9 / 0.75
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  ac lin 1 15.279e6 15.279e6
  let c = -1 / (2 * pi * 15.279e6 * imag(1 / i(vprobe_vg)))
  let r = -1 / real(i(vprobe_r))
  let rc = r * c
  set rc_value = "$&rc"
  setplot const
  let rcs[$code] = $rc_value
end
setplot const
let errors = abs(rcs / rc_nominal - 1)
let trim_code = 0
let trim_residual = errors[0]
foreach code 1 2 3 4 5 6 7
  if errors[$code] < trim_residual
    let trim_code = $code
    let trim_residual = errors[$code]
  end
end
let trim_residual_pct = 100 * trim_residual
echo "trim_code = $&trim_code"
echo "trim_residual_pct = $&trim_residual_pct"
.endc
