* {{history}}: running clock until steady, then the history without a strike
{{apply}}
alterparam qamp = 0
{{detect}}
if $steady = 0
  echo nipcharge stop history={{history}} reason=unsteady
  set ok_{{index}} = 0
else
  let cycle = {{lead}} + $steady * {{data_period}}
  let span_start = cycle - {{edge}}
  let next_edge = cycle + {{period}} - {{edge}} / 2
  let span_end = cycle + {{open}} + {{toggle}} + {{span}}
  if span_end > next_edge
    let span_end = next_edge
  end
  set span_end = "$&span_end"
{{settle}}
  echo nipcharge settle history={{history}} settled=$&settled strike=$&strike stored=$&stored span_end=$&span_end periods=$steady next_edge=$&next_edge
{{keep}}
  if strike + $window + {{delay}} > next_edge
    echo nipcharge stop history={{history}} reason=window-past-edge
    set ok_{{index}} = 0
  else
    set ok_{{index}} = 1
  end
end
destroy all
