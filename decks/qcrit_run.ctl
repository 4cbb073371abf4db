  alterparam qamp = $charge
  reset
  tran {{tstep}} $tstop 0 {{tmax}}
  meas tran delivered integ i(vsense) from=$tstrike to=$tstop
  meas tran before find v({{watch}}) at=$tstrike
  meas tran watch_lo min v({{watch}}) from=$wstart to=$tstop
  meas tran watch_hi max v({{watch}}) from=$wstart to=$tstop
  meas tran partner_lo min v({{partner}}) from=$wstart to=$tstop
  meas tran partner_hi max v({{partner}}) from=$wstart to=$tstop
  meas tran output_lo min v({{output}}) from={{output_from}} to=$tstop
  meas tran output_hi max v({{output}}) from={{output_from}} to=$tstop
{{written}}
  let flipped = {{flipped}}
  let held = {{held}}
  echo nipcharge run history={{history}} charge=$charge delivered=$&delivered before=$&before watch_lo=$&watch_lo watch_hi=$&watch_hi partner_lo=$&partner_lo partner_hi=$&partner_hi output_lo=$&output_lo output_hi=$&output_hi flipped=$&flipped held=$&held{{written_field}}
