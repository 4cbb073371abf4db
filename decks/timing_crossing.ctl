* Crossing instants are printed from the start of the edge, so that six digits resolve them.
let rising_{{name}} = (before_{{segment}}_{{watched}} lt {{half}}) * (after_{{segment}}_{{watched}} gt {{half}})
if rising_{{name}}
  meas tran cross_{{name}} when v({{net}})={{rise_delay}} rise=last from={{edge}} to={{end}}
  meas tran lower_{{name}} when v({{net}})={{rise_lower}} rise=last from={{edge}} to={{end}}
  meas tran upper_{{name}} when v({{net}})={{rise_upper}} rise=last from={{edge}} to={{end}}
  let cross_{{name}} = cross_{{name}} - {{edge}}
  let lower_{{name}} = lower_{{name}} - {{edge}}
  let upper_{{name}} = upper_{{name}} - {{edge}}
  echo nipcharge crossing load={{index}} segment={{segment}} output={{output}} edge=rise cross=$&cross_{{name}} lower=$&lower_{{name}} upper=$&upper_{{name}}
end
let falling_{{name}} = (before_{{segment}}_{{watched}} gt {{half}}) * (after_{{segment}}_{{watched}} lt {{half}})
if falling_{{name}}
  meas tran cross_{{name}} when v({{net}})={{fall_delay}} fall=last from={{edge}} to={{end}}
  meas tran lower_{{name}} when v({{net}})={{fall_lower}} fall=last from={{edge}} to={{end}}
  meas tran upper_{{name}} when v({{net}})={{fall_upper}} fall=last from={{edge}} to={{end}}
  let cross_{{name}} = cross_{{name}} - {{edge}}
  let lower_{{name}} = lower_{{name}} - {{edge}}
  let upper_{{name}} = upper_{{name}} - {{edge}}
  echo nipcharge crossing load={{index}} segment={{segment}} output={{output}} edge=fall cross=$&cross_{{name}} lower=$&lower_{{name}} upper=$&upper_{{name}}
end
