* load {{index}}: {{load}} F on every output, settling {{settle}} s
alterparam load = {{load}}
alterparam settle = {{settle}}
reset
tran {{tstep}} {{stop}} 0 {{tmax}}
{{segments}}
destroy all
