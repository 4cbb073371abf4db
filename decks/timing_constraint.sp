* nipcharge constraint deck: {{cell}} {{timing_type}} of {{pin}} against {{related}}, {{pin}} {{edge}}, {{side}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} offset=0 lead={{lead}}
* The race's two events cross their delay thresholds at ta and tb, tb - ta being the offset in ps.
.param ta={lead+(abs(offset)-offset)*0.5e-12} tb={lead+(abs(offset)+offset)*0.5e-12}
.option {{options}}

Vdd vdd 0 {vdd}
Vss vss 0 0
{{pins}}
Xcell {{connections}} {{cell}}
{{loads}}
{{state}}

.control
set num_threads=1
{{search}}
echo nipcharge end
.endc
.end
