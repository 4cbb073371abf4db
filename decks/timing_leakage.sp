* nipcharge leakage deck: {{cell}}, {{count}} held states, each its own copy of the cell
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}}
.option {{options}}

{{states}}

.control
set num_threads=1
op
{{prints}}
echo nipcharge end
.endc
.end
