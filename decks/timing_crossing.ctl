* Crossing instants are printed from the start of the edge, so that six digits resolve them.
let rising_{{segment}} = (before_{{segment}}_{{watched}} lt {{half}}) * (after_{{segment}}_{{watched}} gt {{half}})
if rising_{{segment}}
  meas tran cross_{{segment}} when v({{net}})={{rise_delay}} rise=last from={{edge}} to={{end}}
  meas tran lower_{{segment}} when v({{net}})={{rise_lower}} rise=last from={{edge}} to={{end}}
  meas tran upper_{{segment}} when v({{net}})={{rise_upper}} rise=last from={{edge}} to={{end}}
  let cross_{{segment}} = cross_{{segment}} - {{edge}}
  let lower_{{segment}} = lower_{{segment}} - {{edge}}
  let upper_{{segment}} = upper_{{segment}} - {{edge}}
  echo nipcharge crossing load={{index}} segment={{segment}} edge=rise cross=$&cross_{{segment}} lower=$&lower_{{segment}} upper=$&upper_{{segment}}
end
let falling_{{segment}} = (before_{{segment}}_{{watched}} gt {{half}}) * (after_{{segment}}_{{watched}} lt {{half}})
if falling_{{segment}}
  meas tran cross_{{segment}} when v({{net}})={{fall_delay}} fall=last from={{edge}} to={{end}}
  meas tran lower_{{segment}} when v({{net}})={{fall_lower}} fall=last from={{edge}} to={{end}}
  meas tran upper_{{segment}} when v({{net}})={{fall_upper}} fall=last from={{edge}} to={{end}}
  let cross_{{segment}} = cross_{{segment}} - {{edge}}
  let lower_{{segment}} = lower_{{segment}} - {{edge}}
  let upper_{{segment}} = upper_{{segment}} - {{edge}}
  echo nipcharge crossing load={{index}} segment={{segment}} edge=fall cross=$&cross_{{segment}} lower=$&lower_{{segment}} upper=$&upper_{{segment}}
end
