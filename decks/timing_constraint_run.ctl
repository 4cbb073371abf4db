  alterparam offset = $offset
  reset
  let stop = {{lead}} + abs($offset) * 1e-12 + {{tail}}
  set tstop = "$&stop"
  let check = stop - {{check}}
  set tcheck = "$&check"
  tran {{tstep}} $tstop 0 {{tmax}}
  let ta = {{lead}} + (abs($offset) - $offset) * 0.5e-12
  let tb = {{lead}} + (abs($offset) + $offset) * 0.5e-12
  meas tran before find v({{output}}) at={{ready}}
  meas tran final_lo min v({{output}}) from=$tcheck to=$tstop
  meas tran final_hi max v({{output}}) from=$tcheck to=$tstop
  meas tran swing_lo min v({{output}}) from={{ready}} to=$tstop
  meas tran swing_hi max v({{output}}) from={{ready}} to=$tstop
  let ready = {{ready_test}}
  let final_ok = {{final_test}}
  let delay = 0
{{delay}}
  let works = {{works}}
  echo nipcharge {{record}} offset=$offset before=$&before final_lo=$&final_lo final_hi=$&final_hi swing_lo=$&swing_lo swing_hi=$&swing_hi delay=$&delay works=$&works
