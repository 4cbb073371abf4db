* nipcharge Qcrit deck: {{cell}}, {{kind}} net {{node}} at {{level}}, {{histories}}, flip judged on {{watch}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} qamp=0 tstrike={{parked}} edge={{edge}} settle_p={{settling}} dcheck={{dcheck}}
{{pin_params}}
{{seed_params}}
.option {{options}}

Vdd vdd 0 {vdd}
Vss vss 0 0
{{pins}}
Xcell {{connections}} {{cell}}
Cload {{output}} 0 {{load}}

* strike on {{node}}: {{polarity}}
{{strike}}

{{initial}}

.control
set num_threads=1
* Values that outlive a run are kept as variables, since each run starts a new plot and a
* vector of the old plot is out of reach.
set clock_to_q = 0
* the first history's Qcrit, from which the later histories start
set reference = 0

{{clock_to_q}}

* settling window, stretched to the clock-to-Q delay where that is longer
let settling = {{settling}}
if $clock_to_q + {{margin}} > settling
  let settling = $clock_to_q + {{margin}}
end
let window = settling + {{check}}
set settling = "$&settling"
set window = "$&window"
alterparam settle_p = $settling
echo nipcharge window clock_to_q=$clock_to_q settling=$settling window=$window
destroy all

{{prepare}}

{{search}}
echo nipcharge end
.endc
.end
