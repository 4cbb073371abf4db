meas tran launch_output when v({{output}})={{half}} cross=1 from={{after}}
meas tran launch_clock when v({{clock}})={{half}} cross=LAST from={{after}} to=$&launch_output
* Take the delay as one trig-targ measure from just before the edge, since meas keeps seven
* figures and the two instants alone would give it to 1 ps only near 1 us.
let guard = launch_clock - 20e-12
set guard = "$&guard"
meas tran launch trig v({{clock}}) val={{half}} td=$guard cross=1 targ v({{output}}) val={{half}} td=$guard cross=1
echo nipcharge launch history={{history}} clock=$&launch_clock output=$&launch_output delay=$&launch
