#!/bin/sh
# Deliberate test bug: doubles the channel length of XN6 in the simulated sg13g2_dfrbp_1
# netlist. XN6 is the master latch's feedback pull-down: its gate is net4 and it sits in the
# stack that pulls net6 low while CLK is high.
set -eu
netlist=build/netlist/sg13g2_dfrbp_1.sp
grep -q '^XN6 net9 net4 net8 VSS sg13_lv_nmos .* l=130.00n ' "$netlist"
sed -i '/^XN6 /s/ l=130.00n / l=260.00n /' "$netlist"
grep -q '^XN6 .* l=260.00n ' "$netlist"
