* {{periods}} steady data periods, as the table holds them
set steady = {{periods}}
let stopv = {{lead}} + (2 * $steady + 1) * {{period}}
set stopv = "$&stopv"
alterparam tstrike = $stopv
reset
tran {{tstep}} $stopv 0 {{tmax}}
