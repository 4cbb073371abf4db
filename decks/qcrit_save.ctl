* {{history}}: the history without a strike on to the next launching edge, and its state just before the strike
if $ok_{{index}} = 1
{{apply}}
alterparam qamp = 0
alterparam tstrike = $tstrike_{{index}}
reset
let horizon = $tstrike_{{index}} + {{horizon}}
set horizon = "$&horizon"
tran {{tstep}} $horizon 0 {{tmax}}
let saved_at = $tstrike_{{index}} - {{lead}}
set saved_at = "$&saved_at"
echo nipcharge saved history={{history}} time=$saved_at
{{state}}
{{launch}}
destroy all
end
