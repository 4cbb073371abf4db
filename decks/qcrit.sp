* nipcharge Qcrit deck: {{cell}}, {{kind}} net {{node}} at {{level}}, {{history}} history, flip judged on {{watch}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} qamp=0 tstrike={{pre_stop}}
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

* history without a strike
alterparam qamp = 0
reset
tran {{tstep}} {{pre_stop}} 0 {{tmax}}
let settled = 0
{{settle}}
let strike = settled + 200p
let stored = v({{watch}})[length(time)-1]
echo nipcharge settle settled=$&settled strike=$&strike stored=$&stored
set tstrike = "$&strike"
let stop = strike + {{window}}
set tstop = "$&stop"
let start = strike + {{settling}}
set wstart = "$&start"
alterparam tstrike = $tstrike

{{search}}
echo nipcharge end
.endc
.end
