* {{history}}: {{purpose}}
if $ok_{{index}} = 1
{{apply}}
set tstrike = $tstrike_{{index}}
set tstop = $tstop_{{index}}
set wstart = $wstart_{{index}}
alterparam tstrike = $tstrike
{{body}}
end
