* segment {{segment}}: {{label}}
meas tran supply_{{segment}} integ i(vdd) from={{edge}} to={{end}}
meas tran quiet_{{segment}} avg i(vdd) from={{quiet}} to={{edge}}
meas tran pin_{{segment}} integ i(vpin_{{pin}}) from={{edge}} to={{end}}
{{levels}}
echo nipcharge segment load={{index}} segment={{segment}} supply=$&supply_{{segment}} quiet=$&quiet_{{segment}} pin=$&pin_{{segment}}{{fields}}
{{crossing}}
