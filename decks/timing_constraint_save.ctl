* The write alone, and every net's voltage at the instant from which the race may begin.
tran {{tstep}} {{ready}} 0 {{tmax}}
{{nets}}
