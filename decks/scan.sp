* nipcharge storage scan: {{cell}}, {{purpose}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} tstrike={{strike}}
{{params}}
.option {{options}}

Vdd vdd 0 {vdd}
Vss vss 0 0
{{pins}}
Xcell {{connections}} {{cell}}
Cload {{output}} 0 {{load}}

{{strikes}}

.control
set num_threads=1
{{body}}
echo nipcharge end
.endc
.end
