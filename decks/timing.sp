* nipcharge timing deck: {{cell}}, {{what}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} load={{load}} settle={{settle}}
.option {{options}}

Vdd vdd 0 {vdd}
Vss vss 0 0
{{pins}}
Xcell {{connections}} {{cell}}
{{loads}}

.control
set num_threads=1
{{runs}}
echo nipcharge end
.endc
.end
