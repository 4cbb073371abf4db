* The history alone, and every net's voltage at the instant from which the race may begin.
tran {{tstep}} {{stop}} 0 {{tmax}}
{{nets}}
