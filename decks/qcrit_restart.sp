* nipcharge restart deck: {{cell}}, {{kind}} net {{node}} at {{level}}, {{history}} restarted from {{state_label}}
{{models}}
.include "{{netlist}}"
{{temperature}}
.param vdd={{vdd}} qamp=0 tstrike={{strike_at}} edge={{edge}} settle_p={{settling}} dcheck={{dcheck}}
.option {{options}}

Vdd vdd 0 {vdd}
Vss vss 0 0
* every pin shifted so that the saved instant is at 0
{{pins}}
Xcell {{connections}} {{cell}}
Cload {{output}} 0 {{load}}

* strike on {{node}}: {{polarity}}
{{strike}}

* The saved state goes in through .ic without uic, so that the DC solve starts from it and
* the PSP devices' internal nodes follow (review finding DR21).
.include "{{state}}"

.control
set num_threads=1
set reference = 0
echo nipcharge window clock_to_q={{clock_to_q}} settling={{settling}} window={{window}}
set tstrike = {{strike_at}}
set tstop = {{stop}}
set wstart = {{window_start}}

* the restart without a strike, on to the next launching edge
alterparam qamp = 0
reset
tran {{tstep}} {{horizon}} 0 {{tmax}}
{{launch}}
destroy all

* {{history}}: bisection from the saved state
{{search}}
echo nipcharge end
.endc
.end
