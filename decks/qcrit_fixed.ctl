* {{periods}} steady data periods, as the table holds them
set steady = {{periods}}
alterparam tstrike = {{stop}}
reset
tran {{tstep}} {{stop}} 0 {{tmax}}
