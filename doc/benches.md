# Mapping and paths benches

## The test design

`synth/shift.v` is a three-stage shift register of D flip-flops with an active-low asynchronous reset, and a latch on its last stage that is transparent while the clock is high. Yosys maps it to three sg13g2_dfrbp_1 and one sg13g2_dlhrq_1. The latch passes the last stage through on the same rising edge, so that its output is a whole path from the clock through a flip-flop and the open latch.

| Port | Direction | Use |
|---|---|---|
| clk | input | clock of the flip-flops and gate of the latch |
| reset_n | input | active-low reset of all four storage cells |
| d | input | data into the first stage |
| q1, q2, q3 | output | the three stages |
| q | output | the latch |

`synth/map.tcl` runs `synth`, `dfflibmap` and, only if logic is left, `abc` with the library given, and writes the mapped netlist. We skip `abc` when nothing is left for it, because it warns on a library without combinational cells even then, and our library has only the two storage cells.

## Mapping bench

`nipcharge mapping --lib LIB... --netlist $SIGNOFF_NETLIST` maps the design with each library and prints `errors`, `flip_flops` and `latches`. Every Yosys error and warning counts as an error, and so does any other line that mentions an error or a warning. The one exception is the warning that Yosys infers a latch for `q`, which the design means. A flip-flop or latch of the design that does not reach a library cell of its kind counts too, and so does a mapped cell without a subcircuit in the netlist. The flip-flop and latch counts are the fewest that any one library gave.

For example, a library with the flip-flop and no latch (`tests/cases/bench/flops_only.lib`) stops Yosys with `$_DLATCH_PN0_ ... cannot be legalized` before it writes a netlist, which gives two errors, as review finding DR20 expects. A missing library file, a library that our Liberty reader cannot read, and a Yosys that ends without an error line fail the bench.

## Paths bench

`nipcharge paths --lib LIB --header $SIGNOFF_HEADER --netlist $SIGNOFF_NETLIST --vdd $SIGNOFF_VDD --temperature $SIGNOFF_TEMP` maps the design with the library, times it in OpenSTA with `tcl/paths.tcl`, simulates the same mapped netlist in ngspice, and compares the arrival of each output for each output edge.

| Setting | Value |
|---|---|
| clock period | 4 ns |
| table slew of every input | 100 ps, a straight ramp between the header's slew thresholds |
| load on every output | 10 fF |
| delay thresholds | the library header's |
| bound | 10 % of the ngspice arrival |

OpenSTA propagates the clock, so its pins see the port's slew, and reports each path as JSON. In ngspice a reset pulse clears the registers, then the data alternates 1, 0, 1, 0 at four rising edges. At the third and fourth edges every output switches once, one way at each. Each output must sit within 10 % of a rail when a measured edge starts and when the next starts, and cross its threshold once between them if it changed, or not at all. The bench prints `paths`, `over_bound`, `worst_pct` and a line that names the worst path.

A library whose nominal supply or temperature is not the corner's fails, and so does any OpenSTA line that the bench does not read, a path that does not switch in ngspice, or a library that does not map cleanly.

## Development run against the shipped tt library

This run used the kit's `sg13g2_stdcell_typ_1p20V_25C` library with `--dont-use 'sg13g2_dfrbpq_*'`, so that Yosys picks sg13g2_dfrbp_1, and mos_tt at 25 C with the netlists that `nipcharge discover` writes. It took 11.3 CPU-seconds on one core, nearly all of it in ngspice.

| Path | OpenSTA, ps | ngspice, ps | Error |
|---|---|---|---|
| clk to q1 rise | 256.8 | 247.26 | +3.86 % |
| clk to q1 fall | 238.0 | 222.47 | +6.98 % |
| clk to q2 rise | 256.8 | 247.23 | +3.87 % |
| clk to q2 fall | 238.0 | 222.45 | +6.99 % |
| clk to q3 rise | 259.2 | 249.64 | +3.83 % |
| clk to q3 fall | 237.5 | 224.16 | +5.95 % |
| clk to q rise, through the open latch | 494.1 | 482.75 | +2.35 % |
| clk to q fall, through the open latch | 438.5 | 422.46 | +3.80 % |

OpenSTA is later on every path, by 2 to 7 %, so all eight are within the bound. The shipped tables are later than our plain netlists on every path, and we have not looked into why. This run was not made on the project's own library, which does not exist yet.

With the CLK to Q `cell_rise` table of sg13g2_dfrbp_1 scaled by 1.2 in a copy of the same library, the three rising flip-flop paths come out at +24.6 % and the rising latch path at +13.1 %, so `over_bound` is 4.
