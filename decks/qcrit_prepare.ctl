* {{history}}: the history without a strike
{{apply}}
alterparam qamp = 0
alterparam tstrike = {{run_stop}}
reset
tran {{tstep}} {{run_stop}} 0 {{tmax}}
let span_start = 0
let span_end = {{stop}}
set span_end = "{{stop}}"
{{settle}}
{{written}}
echo nipcharge settle history={{history}} settled=$&settled strike=$&strike stored=$&stored span_end=$&span_end{{written_field}}
{{keep}}
set ok_{{index}} = 1
destroy all
