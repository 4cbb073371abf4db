* clock-to-Q: write {{level}} through the output loop
{{apply}}
alterparam qamp = 0
alterparam tstrike = {{stop}}
reset
tran {{tstep}} {{stop}} 0 {{tmax}}
meas tran crossing when v({{output}})={{half}} cross=1 from={{from}}
let delay = crossing - {{edge_time}}
* An output that the clock gates, as in a clock gate, follows only at the closing edge.
if crossing > {{closing_time}}
  let delay = crossing - {{closing_time}}
end
echo nipcharge clock_to_q level={{level}} delay=$&delay
if delay > $clock_to_q
  set clock_to_q = "$&delay"
end
destroy all
