# nipcharge design notes

nipcharge starts from one thing, the kit's SPICE subcircuit of a flip-flop or latch, and ends with the critical charge of every net that can upset it. Discovery reads the transistors and finds the storage loops, the role of each pin and, for every storage node and stored value, a pin state in which the loop holds. It writes `build/discover/CELL.json` and the subcircuit as simulated, `build/netlist/CELL.sp`. The qcrit stage runs a storage scan and then one ngspice deck per row, which bisects the strike charge in its own control block. The values go to `build/qcrit/qcrit.csv`, and the rows that gave none go to `build/qcrit/misses.csv` with their reason. For sign-off, `nipcharge replay` strikes every row again at either side of its value and prints `name = number` lines that `signoff` judges. Every figure comes from our own ngspice runs, and no cell name appears in the code outside its tests.

## Data flow

| Stage | Reads | Writes | Command |
|---|---|---|---|
| discover | the kit's `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, or `--netlist` | `build/discover/CELL.json`, `build/netlist/CELL.sp` | `nipcharge discover --cell CELL` (`make discover`) |
| scan, inside qcrit | discovery, `build/netlist/CELL.sp`, `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` | the upset rows, in memory | part of `nipcharge qcrit` |
| qcrit | discovery, netlist, corner library, upset rows, `decks/` | `build/qcrit/qcrit.csv`, `build/qcrit/misses.csv` | `nipcharge qcrit --cell CELL --condition mos_tt,27,1.2` (`make qcrit`) |
| pool and cache | rendered decks, the kit's `.spiceinit` | `build/runs/wN/`, `build/cache/` | every stage that simulates |
| loadclaim | discovery, netlist, corner library, the shipped tt Liberty's delay template | `build/loadclaim/loadclaim.csv`, `verdict.txt`, `states/`, `reports/loadclaim.md`, and through Python `build/plots/loadclaim.png` | `nipcharge loadclaim --cell CELL --run TEXT` (`make loadclaim`) |
| replay | signoff's header and netlist, discovery, `build/qcrit/qcrit.csv` | `name = number` lines on stdout, one line per finding on stderr | `nipcharge replay --header H --netlist N --corner mos_tt --temperature 27 --vdd 1.2`, run by `signoff run signoff/qcrit.toml` (`make signoff`) |

A condition is `PROCESS,TEMPERATURE,VDD`. The process must be a section of `cornerMOSlv.lib`, and we read the list of sections from that file, leaving out the statistical ones, so a corner that the kit adds needs no code change. The kit is looked for under `--pdk-root` where given, else under `$PDK_ROOT`, and its name comes from `--kit` (default `ihp-sg13g2`), never from `$PDK`.

## Discovery

We first find the rails from the bulk connections. The one net on every p-channel bulk is VDD and the one on every n-channel bulk is VSS. A port on a source or drain is an output and a port only on gates is an input. The nets joined through sources and drains, with the rails as the boundary, form the channel-connected components (CCCs). A CCC's inputs are the nets on its gates, and its outputs are its nets that reach a gate or a port.

For each driven net we enumerate every simple series path through channels to VDD (its pull-up paths) and to VSS (its pull-down paths). A path is the set of gate conditions that must all hold for it to conduct, high for an n-channel device and low for a p-channel one. A one-net CCC whose every pull-up path is one p-channel device and every pull-down path one n-channel device, all on the same gate net, is an inverter, and each gate condition is reduced through such inverter chains to its source net. A path that then needs one net both high and low can never conduct and is dropped. Without this rule the two halves of a transmission gate would look like one more feedback path.

The paths give a graph of driven nets, with an edge from each gate net to the net whose path it sits in. The edge is inverting when the gate net turns a path on at the level opposite to the one that path pulls to, and following otherwise. A cycle with an even number of inversions, or with an edge that is both, is a candidate loop. Candidates that share a net are merged, and a merged set must still order into a single cycle, or discovery fails. A loop is kept only if some input vector holds it.

Holding is decided by a ternary switch-level evaluator on the same paths. A net goes to 1 when some pull-up path surely conducts and no pull-down path can, and to 0 in the mirror case. It keeps its level when no path on either side can conduct. It becomes unknown when the side that may conduct is not sure to, or when both sides may conduct. Settling first lets the unseeded nets follow the seeded ones, so that an unknown clock buffer cannot wash out a seeded loop, and then updates every net until nothing changes. A loop holds under a vector when both seeded values come back unchanged, and is driven when both seeds settle to the same known value.

Pin roles follow from the loop status under every input vector.

| Role | Recognised when |
|---|---|
| set or reset | at one level of the pin no loop holds under any vector, and some storage node settles to one level under every vector with the pin at that level once the set and reset pins already found rest. It is a set when that level forces the data output high, a reset when it forces it low |
| clock | with set and reset at rest, changing the pin alone turns a holding vector into one where the loop does not hold. Its recorded level is the one that opens the first loop |
| data | an input in the transitive fan-in of a loop on which the captured value depends |
| scan select, scan data | a data pin at each of whose levels the captured value follows one other pin alone, a different one at each level. The pin chosen while the select is high is the scan data |
| data output | the nearest output whose shortest path from the first data pin has an even number of inversions. With no data pin it is the output that a set pin drives high, else the first output that a storage node drives without inversion |

The set and reset rule is taken again until no pin is added. With SET_B and RESET_B both low in sg13g2_sdfbbp_1, pre_q goes high, so RESET_B alone does not fix any node over all vectors. Once SET_B is found and rests, RESET_B at 0 fixes pre_q low and is a reset as well.

Each output also records the nearest storage node behind it and whether it is inverted from it. For each storage node and stored value we then choose the sensitising state. We try the input vectors in binary order and keep those in which the node's loop holds and set and reset rest. For each we ask what the loop nodes would be driven to if the loop's clocks turned, with every clock buffer (a net whose whole fan-in comes from the clock pins) at its open-clock level. The first vector under which some loop node would take the opposite value is chosen, so that the data pins oppose the stored value. If none does, the first holding vector is kept and the state records `opposite: false`. The state also records the predicted data output and the level of every storage node, which the deck uses as seeds.

Take sg13g2_dlhrq_1 (`tests/cases/discovery/sg13g2_dlhrq_1.json`). GATE drives the inverter GATE_B, which drives the inverter GATE_BB, and D drives the inverter Db. qint sits in one CCC with net60, net61, net89 and net92, and qint_b in another with net116. The pull-up path of net60 through XP4, qint, XP6 and XP5 needs GATE_B low and GATE_BB low, which the inverter from GATE_B to GATE_BB rules out, so it is dropped. qint drives qint_b through XP7 and XN7 and qint_b drives qint through XP5 and XN6, two inversions, so qint_b and qint form the loop. It holds with GATE at 0 and RESET_B at 1 for either D. GATE at 1 opens it, so GATE is the clock. RESET_B at 0 forces qint_b high and Q low, so RESET_B is a reset. D is data, and Q follows D through Db, qint, qint_b and Q with four inversions, so Q is the data output. For qint storing 1 the chosen state is D=0 GATE=0 RESET_B=1, since Db at 1 would pull qint low through XN3 and XN4 once GATE opened.

## Function, state group and arcs

The same evaluator gives the cell's Liberty function (`src/discover/function.rs`). The kind follows from the levels at which the clock opens each loop.

| Kind | Recognised when |
|---|---|
| `ff` | the clock opens the loops at both of its levels. The loop that drives the data output is the slave, and `clocked_on` is the clock at the level that opens it |
| `latch` | every loop opens at one clock level, which gives `enable` |
| `clock_gate` | a latch whose data output rests at one level, whatever the data pins do, while the clock holds the latch open |
| `storage` | no pin opens any loop, as in two cross-coupled inverters with no input |

We get the captured value for every vector of the data pins by a functional clock edge. For a flip-flop the cell settles with the master open, the loop levels are kept as seeds, and the cell settles again with the slave open. For a latch the data output is read with the latch open. `next_state` or `data_in` is that truth table written as a least sum of products, so sg13g2_sdfbbp_1 gives `(D*!SCE)+(SCD*SCE)`. `clear` and `preset` are the reset and set pins at their active levels, and with both present `clear_preset_var1` and `clear_preset_var2` are the levels of the data output and of the inverted output with both asserted. Each output's function is `IQ` when it equals the data output in every holding state and `IQN` when it is always the opposite.

A clock gate gets the kind `latch_posedge` when the latch is open while the clock is low and the output rests low, and `latch_negedge` in the mirror case. With two pins in front of the latch it is `_precontrol`. Its `statetable` lists the internal node for every data vector with the latch open and `N` with it closed, and its `state_function` is the output over the clock and the internal node. Of the two pins, the enable is the one whose every transistor touches the output of the gate that joins them, because a cell puts its later signal next to the output. In sg13g2_slgcp_1 GATE's p-channel device XP3 sits next to net1 and SCE's XP2 next to VDD, so GATE is `clock_gate_enable_pin` and SCE `clock_gate_test_pin`. Two pins equally near the output fail discovery.

| Arc | Pin, related pin | Timing type and sense |
|---|---|---|
| clock to output | each output, the clock | `rising_edge` or `falling_edge` at the level that opens the slave or the latch, `non_unate`. A clock gate's output is `combinational` with the sense of its state function in the clock |
| data through the open latch | each output, each data pin | `combinational`, with the unateness of the captured value |
| clear and preset | each output, each set or reset pin | `clear` when the pin forces the output low, `preset` when high. `positive_unate` when the output moves the way the pin does on asserting |
| setup and hold | each data pin, the clock | `setup_` and `hold_` at the capturing edge, the `clocked_on` edge of a flip-flop and the closing edge of a latch. `when` is the condition on the other data pins under which the pin changes the captured value, so D of sg13g2_sdfbbp_1 has `!SCE` |
| recovery and removal | each set or reset pin, the clock | `recovery_` and `removal_` at the capturing edge |
| minimum pulse width | the clock and each set or reset pin, itself | `min_pulse_width` |

A set or reset pin released into an open loop gives a second arc to each output that it moves off its forced level under some vector with the other set and reset pins at rest, the `clear` or `preset` of the level that the output goes to, with the same sense and, like the data arc through the open latch, no `when`. So Q of sg13g2_dllrq_1 gets `preset` from RESET_B, because a RESET_B rise with GATE_N low and D high lifts Q, while a flip-flop gets none, since at either clock level one of its loops is closed and keeps the forced level.

`build/discover/CELL.json` keeps all of this for the later stages.

| Field | Holds |
|---|---|
| `ports`, `vdd`, `vss`, `inputs`, `outputs` | the port list and what discovery made of each port |
| `nets` | every net that a transistor drives, ports included |
| `cccs` | the nets, inputs, outputs and devices of each CCC |
| `pins` | the role of each input, with the opening level of a clock and the active level of a set or reset |
| `loops` | the nodes of each loop in cycle order, the phase of each node, the clocks and the holding vectors |
| `polarity` | the storage node behind each output, and whether the output is inverted from it |
| `data_output` | the output on which a flip is confirmed |
| `storage` | each storage node with its loop, its partner and its sensitising states (`stored`, `pins`, `opposite`, `output`, `seeds`) |
| `function` | the kind, output functions, `ff` or `latch` group, statetable, clock-gating kind, internal node, pin attributes and arcs |

The kit ships the cells as SPICE and as CDL. `src/netlist/cdl.rs` reads the CDL with its `*.PININFO` directions, and `tests/cdl.rs` requires both forms of each of the six cells to give the same transistors and the same discovery, and the PININFO directions to equal the derived ones. Simulation always uses the SPICE form, because the CDL instantiates the kit's models as `M` devices, which ngspice does not read as subcircuits.

## Findings

`nipcharge findings` reads the discovery of each cell and the shipped library of each Liberty corner (`src/liberty/`, a nom reader of the header, cells, pins, state groups and timing groups) and writes `reports/findings.md` (`src/study/findings.rs`). Expressions compare by truth table, with the shipped state variables renamed to ours, and statetables compare row by row once every dash is expanded. Arcs match by pin, related pin and timing type, and a matched pair must agree in sense and in `when`. Every difference is listed with both values. The report also lists each cell's pin directions against the CDL, and the least Qcrit of every net that upsets the output and recovers, from the upset rows of the Qcrit tables it is given.

The command also writes what it read of each shipped library as `build/findings/CORNER.json`. `make crosscheck` reads the same library with liberty-parser in `python/liberty_crosscheck.py` and requires it to agree on every attribute in the dump.

## The Qcrit deck and its windows

One deck measures every history of one struck net, its level and its pin state. `decks/qcrit.sp` holds the frame. `decks/qcrit_clock.ctl` measures the clock-to-Q delay, `decks/qcrit_prepare.ctl` runs a first or second history without a strike, and `decks/qcrit_steady.ctl` with `qcrit_detect.ctl` or `qcrit_fixed.ctl` does the same for a running clock. `decks/qcrit_history.ctl` wraps each history's search, `qcrit_search.ctl` is the bisection, `qcrit_replay.ctl` the replay at fixed charges and `qcrit_run.ctl` one struck run. The templates take `{{name}}` fields, and a field without a value or a value without a field is an error.

Every input pin is a `pulse` source whose levels, delay, width and period are deck parameters, and each storage node gets its own parameter `seed_NODE` on an `.ic` line. Before each run the control block sets all of them with `alterparam` and calls `reset`, so every history drives its own pins and solves its own DC point with the loops held at its own seeds (review finding DR5). The data output carries the load. Values that must outlive a run, such as the strike instant, are kept in control variables, because each run starts a new plot, and each run's plot is destroyed once its records are printed. The five-history deck of net6 storing 0 of sg13g2_dfrbp_1, sixty runs, took 70 s and 20 MB on one thread at commit d263f7f, while an earlier form of the deck for net6 storing 1, which kept its plots, grew to 157 MB.

The control block starts with the clock-to-Q delay. It writes each level through the loop that drives the data output, with the stimulus of the second history, and takes the longer delay from the write edge to the output's mid-rail crossing. The settling window is then the longest of its floor, the pulse, and that delay plus the margin (DR6). Next, each history runs once without a strike. The deck finds the last time within the history's span at which any counted net was outside the settling band of its level at the end of the span, and the strike follows 200 ps later. Only then do the searches run, one history after another.

Not every net has a level to settle to. `discover::drive` runs the switch-level evaluator at the row's pins and storage levels and sorts each net by its conduction paths. A net that no pull-up or pull-down path can reach floats, and it creeps on leakage and coupling after every edge. A net whose every conducting path passes its level through a device of the other polarity, a p-channel device passing 0 or an n-channel device passing 1, stops a threshold short of the rail and then creeps on subthreshold current. The deck leaves both kinds out of the settling time (DR28, DR33), and prints each one's voltage at the strike and at the end of the span, which the table keeps. Storage and loop nodes, their partners and the outputs always count, whatever the evaluator says of them. For qint of sg13g2_dlhrq_1 storing 1, net60 floats between XP4 and XP3 and net89 meets qint through XN5 alone, so both are left out. In sg13g2_sdfbbp_1 with CLK high, net1 meets DbbLatch2 through XP15 and net10 meets DbbTG through XP13. The deck reads the cell from the netlist that it simulates, so a planted netlist fault changes the list with it.

A node that stores 1 is struck by a current from the node to VSS, and a node that stores 0 by one from VDD into the node. A 0 V source in series carries the current, and every run integrates it from the strike to the end of the run. The current is the double exponential `I0 * (exp(-t/tau_fall) - exp(-t/tau_rise))`, written as a PWL source because ngspice sets no breakpoint inside an `exp` source and a coarse step can jump the whole pulse. The PWL ends at zero once the charge still to come falls below its cut-off. A straight segment between two points of the curve would carry the wrong charge, about (h/tau)^2/12 of each term's own for a step h, because the curve bends away from its chords. So each vertex takes both terms of the double exponential, each scaled by (2 tau/h) tanh(h/(2 tau)) for the segment that follows it, and every segment carries the charge that the double exponential delivers over it. With the default time constants the PWL has 274 vertices, and the charge it has delivered at any instant lies within 1e-5 of the double exponential's, 0.006 fC of a 600 fC strike. The fall's vertices lie 5 ps apart, as the first history's step cap does. `pulse::duration` gives 1.17 ns, so the settling window keeps its floor. After the pulse the source carries fifteen zero vertices through the check window. They make ngspice place points there, since with the 2 ns step cap of a clocked history the window would otherwise hold no point between its ends, and a `min` or `max` over an empty window reads 0.

Each run starts again from the DC point and repeats the whole history. The deck measures the minimum and maximum of the watched node, its loop partner and the data output over the check window. A run is flipped when all three have crossed mid-rail from their predicted levels for the whole window. It is held when all three stay on their own side for the whole window. A run can be neither. For a storage row the watched node is the struck node and its partner is the next node of its loop. The expected output level is the one that discovery predicts.

The bisection runs in the control block, so the models load once per deck. The unstruck run comes first and must hold, or the deck stops with `flips-unstruck`. The upper end is tried next and doubles while it does not flip, up to the ceiling, after which the deck stops with `no-flip`. Then the middle of the bracket is struck until the bracket is no wider than the step.

The histories after the first start from a narrow bracket around the first history's value instead, since `reports/histories.md` puts them within 2 % of it. The first history leaves its value in the deck variable `reference`. A later history still runs 0 fC first, then checks 90 % of that value, which must hold, and 0.2 fC above it, which must flip. An end that fails its check moves out to twice its distance from the value, at most three times, and after that the search falls back to the full bracket. The failed run still counts: a lower end that flipped becomes the upper end, so the upper check is skipped, and an upper end that held becomes the lower end. For a first value of 11.3 fC the ends are 10.17 and 11.5 fC. In `make qcrit` on the sources of commit 47af63c, on four cores, the 48 later-history rows of the CI sample took 7.25 struck runs a row against 11 with the full bracket, and the whole target took 16.2 CPU-minutes against 18.4, since the first histories and the scans are unchanged. Every row moved by less than one step, at most 0.08 fC. A deck whose first history failed, or that has none, leaves `reference` at zero, and its other histories search the full bracket.

Back in Rust, `record::bracket` derives the bracket from the run records alone, as the greatest charge that did not flip and the least that did. It refuses the row when the unstruck run did not hold, when no run flipped, when a holding charge lies above a flipping one or when the bracket is wider than the step. The table value is the middle of the bracket, and the row also keeps the bracket width and the number of struck runs.

| Window or limit | Value | Option |
|---|---|---|
| first history run without a strike, within which the strike must fall | 2 ns | |
| settling band, every counted net against its level at the end of the span | 1 % of VDD | |
| watched node at the end of the span and at each strike | within 1 % of VDD of its predicted rail | |
| strike time | 200 ps after settling | |
| pulse time constants | 10 ps rise, 100 ps fall | `--tau-rise-ps`, `--tau-fall-ps` |
| PWL vertex spacing | tau_rise/10 up to 5 tau_rise, then tau_fall/20 | |
| PWL cut-off | 0.001 % of the charge still to come | |
| delivered charge | within 1 % of nominal, and below 1e-6 fC in the unstruck run | |
| settling window after the strike | the longest of 1.5 ns, the pulse, and the clock-to-Q delay plus 0.5 ns | |
| check window after the settling window | 0.3 ns, with 15 points | |
| data output load | 10 fF | `--load-ff` |
| time step cap, first history and scan | 5 ps | `--step-cap-ps` |
| time step cap, clocked histories and clock-to-Q | 2 ns | `--clocked-step-cap-ps` |
| unstruck run | 0 fC, must hold | |
| upper end | 100 fC, doubled at most three times, so the ceiling is 800 fC | |
| narrow start of a later history | 90 % of the first history's value and 0.2 fC above it, each moved out at most three times | |
| bisection step | bracket of 0.1 fC or less | `--step-fc` |
| replay bound | twice the step, 0.2 fC | |
| option line of every Qcrit, scan and replay deck | `reltol=1e-4 chgtol=1e-16 method=gear` | `--reltol` |

The option line is shared so that the threshold does not move with where the time steps fall. Rows whose deck fails any of these checks become lines of `misses.csv`. One deck holds several rows, so a failed history takes only its own row there, and the deck's output is then not cached.

## Histories

A clocked history is built from cycles of the row's own loop, read from the sensitising state. The loop holds at the clock level that the state gives. The write edge takes the clock to the other level, which opens the loop, and the closing edge brings it back. One data pin writes the row, and every other pin stands at the row's sensitising levels throughout. The writing pin is the first data pin, or failing that the first scan data pin, whose setup arc applies at those levels, so a select pin never moves. Before the write it stands at its other level, which presents the value that the write stores, and half a nanosecond after the closing edge it moves to the row's level. The strike comes in the hold phase that follows. For the master of sg13g2_dfrbp_1, which holds while CLK is high, the write edge is the falling one. For its slave and for the latch, which hold while the clock is low, it is the rising one.

The same rule serves the other four cells. sg13g2_dllrq_1 holds while GATE_N is high and is written on its falling edge. A row of sg13g2_sdfbbp_1 is written through the data path that its pins select, so a row with SCE at 1 toggles SCD and one with SCE at 0 toggles D, and SET_B and RESET_B stay at rest. In the clock gate, GATE writes a row whose sensitising state has SCE at 0, and SCE writes one that has SCE at 1. The clock gate sg13g2_slgcp_1 holds its enable in the loop of `int_GATE` while CLK is high, so its write edge is the falling CLK edge and the strike lands in the high phase, where GCLK follows `int_GATE`. GCLK shows a write only when CLK rises again, so the clock-to-output delay that stretches the settling window is measured from the closing edge wherever the output crosses after it.

| History | Pins before the strike | Seeds | Strike |
|---|---|---|---|
| `first` | constant, at the sensitising levels | the target state | 200 ps after the nets settle, within 2 ns |
| `second` | the writing pin at its other level, one write with a 4 ns open phase, then the sensitising levels | the opposite state | 200 ps after the nets settle, within 2 ns of the pin move |
| `dss-DUTY` | the write cycle repeated every 200 ns at DUTY % high, the writing pin toggling every cycle | the opposite state | in the first target cycle after the steady data period |

The second history reads the struck node just before the write edge in every run, and the row fails unless it sits within 1 % of VDD of the opposite rail.

A running clock writes the target in every other cycle, so a data period holds two cycles. The deck samples every net 1 ns before the first write edge of each data period. The steady period is the first whose sample differs from the one before by less than 1 mV on every net. A short run of three data periods looks first, and a run of 20 follows only when the short one finds none. A history that has not settled after 20 data periods fails its row. The deck prints every sample, and `history::steady_period` recomputes the steady period from them and fails the row when the deck's differs. The strike then lands in the hold phase of the target cycle right after the steady period, and the searches and the replay run exactly that many data periods plus that cycle. The check window must end 200 ps before the next pin edge, or the row fails with that reason (DR7). At 2 % and 98 % duty the short phase is 4 ns, which leaves room for the 0.5 ns pin move, the settling, the 200 ps delay, the 1.8 ns window and the 200 ps margin.

| Timing of the clocked histories | Value |
|---|---|
| first write edge | 2 ns |
| clock period | 200 ns |
| edge ramp, 0 to 100 % | 50 ps |
| pin move after the closing edge | 0.5 ns |
| open phase of the second history | 4 ns |
| steady-state sample | 1 ns before each data period's first write edge |
| steady-state tolerance | 1 mV on every net |
| detection runs | 3 data periods, then 20 |

## The model file

Both files begin with one comment line. `misses.csv` has the columns of `qcrit.csv` up to `tau_fall`, then `strike` and `left_out`, then the reason.

| Column of `qcrit.csv` | Meaning |
|---|---|
| `cell`, `node` | the subcircuit and the struck net |
| `kind` | `storage` for a discovered storage node, `upset` for a net that upsets the output and recovers |
| `state` | the struck net's level before the strike |
| `pins` | the input levels at the strike, written as `D=0 GATE=0 RESET_B=1` |
| `holds` | the level of every storage node at the strike |
| `history` | `first`, `second` or `dss-DUTY` |
| `duty` | the running clock's duty cycle in percent, empty for the other histories |
| `periods` | the steady data periods before the strike, empty for the other histories |
| `corner`, `temperature`, `vdd` | the condition, in C and V |
| `load` | the data output load, in fF |
| `tau_rise`, `tau_fall` | the pulse time constants, in ps |
| `charge` | the table value, in fC |
| `step` | the width of the last bracket, in fC |
| `iterations` | the struck runs of the bisection |
| `strike` | the strike instant, in ns, empty when the history stopped before placing it |
| `left_out` | each net that the settling time left out, as `net1=0.4512` in V at the strike |

Upset rows take the first history alone, since the scan found them in a state that no write of theirs leads into. The reader checks that `duty` and `periods` belong to the history.

## The storage scan

The scan checks discovery by simulation, so it takes its pin states from the port list alone, never from discovery's sensitising states. `decks/scan.sp` builds decks that apply every ordered pair of input vectors, one held from the start and the other applied at 1 ns with a 20 ps edge, and record every driven net and input at 3 ns. A deck holds at most 64 pairs, because ngspice keeps every run of a deck in memory, and the 4096 pairs of sg13g2_sdfbbp_1's six inputs in one deck grew past 2 GB. A three-input cell still has one deck. Pairs that end with the same pins and the same logic levels on every input and every net that conducts to a rail are one state. A floating stack node is left out of that comparison, since it keeps whatever the last edge left on it.

Each state then gets one deck that reruns its pair and strikes every internal net (every driven net that is not a port) in turn at that same instant with the ceiling charge, in the polarity that pulls it away from its level. The levels at the end of the check window are compared with those at the strike instant, and each strike must pass the delivered-charge check.

| Outcome of a strike | Counted as |
|---|---|
| the struck net is still on the far side of mid-rail | marked |
| marked, and conducting transistors at that state's levels join it to a discovered storage node whose loop holds under that state's pins | listed |
| marked, joined to no such node, but reaching a rail | unlisted |
| marked, reaching no rail through conducting transistors | floating |
| the struck net recovered but the data output changed side | upset |
| the struck net and a clock gate's output recovered, but the output crossed mid-rail between the strike and the end of the window | glitch |

A discovered node that no strike marked in any state is unmarked. A net that upsets the output and recovers, such as a clock buffer, is a soft-error target too, so it gets table rows of kind `upset`, one per net, level, pins and stored state. The strike goes on that net, and the flip is judged on a discovered loop that holds in that state, the one behind the data output if it holds and otherwise the first that does. Its first node is watched, and the expected output level is the one the scan saw. A net that upsets the output where no discovered loop holds stops the run. `nipcharge qcrit` runs the scan at each condition before the search, which is how the table gets its upset rows.

A clock gate's output needs one more rule, because a glitch that GCLK recovers from leaves every net where it was and yet clocks every register behind the gate. The scan therefore records the data output's least and greatest level from the strike to the end of the window, and for a clock gate a strike that takes it across mid-rail at any instant, while the struck net and the output end where they started, gives rows of kind `glitch`, at either CLK level. A glitch row watches the output itself, which must sit at its rail before the strike, and its runs measure the output from the strike on. A run flips when the output crosses mid-rail at any instant, so the row's Qcrit is the least charge that makes a glitch, and the replay must keep the output on its side at the value minus the bound and take it across at the value plus it. For sg13g2_slgcp_1 with CLK and `int_GATE` high, a strike on net5 pulls GCLK low for a moment, which is the case of review finding DR23.

The same strike can count as a glitch and not as a flip. A strike on `int_GATE` storing 1 takes GCLK across mid-rail at a lower charge than it takes to flip the enable, so the storage row's run at its value minus the bound may dip GCLK and still hold. A storage row therefore reads GCLK over the check window only, and asks at the value plus the bound for GCLK at the level of the flipped enable, low for a stored 1 and high for a stored 0 (DR29, DR37). The glitch row of `int_GATE` reads GCLK from the strike on. The test `clock_gate_storage_and_glitch_rows_in_a_plain_deck` checks both rows in a deck of its own at their own values.

## The replay bench

Sign-off runs `nipcharge replay` once per corner of `signoff/qcrit.toml`, tt at 27 C and ss at 125 C, with signoff's header for models, temperature and supply and signoff's netlist, which reaches the cells of `build/netlist/CELL.sp`. Each `--sample` option names a condition and its histories, as the Makefile's `TT_SAMPLE` and `SS_SAMPLE` do, and the bench takes the one of its own corner. It runs its own storage scan first, then builds the rows it expects, that is every sensitised storage state under each history of the sample and every upset or glitch row of its own scan under the first. The table rows of the condition that match an expected row share one deck per target, that is per cell, struck net, level, pins and holds, and the deck runs outside the cache. It loads the models and measures the clock-to-Q delay once, then replays each row's history in turn, struck twice at the value minus and plus the bound, each time from that history's own DC point with the full history. A deck has one strike shape and load, so a row whose time constants or load differ from the others of its target gets a deck of its own. At tt the CI sample's 80 rows take 32 decks, one for each of the 12 storage states with its five histories and one for each of the 20 upset rows. A running-clock row runs the steady data periods that the table holds and does not detect them again. The run below must not flip and the run above must flip. The bound, the step caps and the option line are the defaults, whatever options made the table. A replay that fails the window, settling, level, opposite-rail or charge checks stops the bench.

| Figure | Counts | Spec row |
|---|---|---|
| `rows` | table rows of this condition | `replay_rows`, at least 80 at tt, and `replay_rows_ss`, at least 27 at ss |
| `below_flipped` | rows that flipped at the value minus the bound | `replay_below_holds`, at most 0 |
| `above_held` | rows that did not flip at the value plus the bound | `replay_above_flips`, at most 0 |
| `missing_rows` | expected rows with no table row | `table_rows_missing`, at most 0 |
| `unmatched_rows` | table rows that match no expected row, which are not replayed | `table_rows_unmatched`, at most 0 |
| `unmarked_storage` | discovered storage nodes that the scan did not mark | `storage_unmarked`, at most 0 |
| `unlisted_storage` | marked nets that no holding discovered node accounts for | `storage_unlisted`, at most 0 |
| `scan_states` | distinct scan states over the cells | none |
| `scan_strikes` | scan strikes over the cells | none |
| `floating_marks` | marks on floating nets | none |
| `upset_nets` | distinct nets with upset rows | none |

The five rows that hold the replay and scan counts at zero are the specification's and stand locked in `signoff/qcrit.limits.toml`. The project adds `replay_rows` and `replay_rows_ss`, so that an empty table cannot pass, and `table_rows_unmatched`, in `signoff/qcrit.toml`. `signoff/qcrit-27c.toml` runs the same bench over `build/qcrit-all/qcrit.csv`, the table of `make qcrit-all` with every history of all six cells at tt 27 C, outside CI. Its project row holds the replayed rows at 393, the 180 storage rows, 149 upset rows and 64 glitch rows that discovery and the scan expect there.

The planted faults are `[[fault]]` entries of `signoff/qcrit.toml`, and each must fail what its row names.

| Fault | Planted by | Must fail |
|---|---|---|
| the second node of each cell's first loop left out of discovery, qint of sg13g2_dlhrq_1 and net5 of sg13g2_dfrbp_1 | `tests/faults/dropped_storage_node.patch`, then `make discover` | `storage_unlisted_ss` |
| the strike polarity rule inverted, so every strike pushes its node towards the level it stores | `tests/faults/inverted_polarity.patch`, then `cargo build --release`, which keeps the clean table | `replay_above_flips_ss`, and the unit test `strike_pulls_away_from_the_stored_level` |
| XN6 of sg13g2_dfrbp_1, the master's feedback pull-down, at twice its channel length | `tests/faults/long_master_pulldown.sh`, which edits `build/netlist/sg13g2_dfrbp_1.sp` and reruns nothing | `replay_below_holds_ss` |
| the evaluator keeping the level of a net that only its pull-up may drive, instead of one that no path can drive | `tests/faults/floating_net_rule.patch` | the unit test `enable_off_keeps_the_stored_level` |
| a table row's ps and fF divided by the unit instead of multiplied in the replay | `tests/faults/replay_units_divided.patch` | the unit test `replay_of_a_table_row_uses_its_strike_in_seconds_and_farads` |
| set and reset arcs given the timing type of the opposite forced level | `tests/faults/clear_preset_swapped.patch` | the discovery test `flip_flop_sg13g2_dfrbp_1` |

A fault that names a spec row makes signoff simulate that row alone at the corners where it holds. The three faults that need a replay figure therefore name project rows of `signoff/qcrit.toml` that hold the locked figures at zero at ss alone, where the sample has 27 first-history rows, instead of the locked rows, which hold at both corners and would rerun the whole bench for each fault (DR32). The locked rows still judge both corners of the clean build. In `signoff run signoff/qcrit.toml` on the tree committed as 5f299f1 the three faults were caught at ss with 6 unlisted nets, 12 rows held above and 6 rows flipped below.

The long pull-down and inverted-polarity faults leave the clean table in place. The first makes the replay meet a weaker master loop with the values of the strong one, and the second makes the replay strike each row the wrong way, so that no row flips at its value plus the bound.

## Saved states and the load claim study

A bisection under a running clock repeats the whole history before every strike, so most of its time goes into cycles that end in the same state. A saved state lets the steps start at the strike instead. The deck runs the history once more without a strike, past the strike to the next launching edge, and prints every driven net of the cell and every input 100 ps before the strike. We take the state that early so that the restart takes steps of its own before the pulse, as the full history does. `SavedState` writes it as `.ic` lines under two comment lines that name the row and give the saved instant, the strike instant and the load.

```
* nipcharge saved state: sg13g2_dlhrq_1 storage qint_b=1 dss-50 mos_tt 27C 1.2V, 1.000000e-15 F on Q
* time 9.035480e-7 strike 9.036480e-7 load 1.000000e-15
.ic v(d)=1.200000e0
.ic v(xcell.qint_b)=1.199990e0
```

The reader refuses a file that lacks a net of the cell, naming the net, and a garbled line, naming its number. The restart deck `decks/qcrit_restart.sp` includes the file and drives every pin with a PWL copy of the history's wave from the saved instant on, so that each later edge comes where the full history has it. It loads the state through `.ic` without `uic`. With `uic` the PSP devices' internal nodes are not set, and in our test the struck node of sg13g2_dlhrq_1 sat at 1.235 V instead of 1.2 V before the strike (DR21). The restart takes its settling window from a full-history deck at its own load, runs once without a strike to the next launching edge, and then bisects over the full bracket.

The clock-to-Q delay at the next launching edge is measured from the last clock crossing before the output's first mid-rail crossing after the check window. ngspice keeps seven figures of a `meas` result, which near 1 µs is 1 ps, so the delay itself is one trig-targ measure that starts 20 ps before that clock crossing.

`nipcharge loadclaim` tests the claim of "Steady-state characterization of partially depleted SOI CMOS Gates" (section IV) that a steady state taken at one small load serves the whole load range. Its sample is the first storage node of each loop of every cell, in both states, under the dss-50 history at `mos_tt`, 27 C and 1.20 V. The loads are the smallest, third and largest of `index_2` of the shipped tt library's template whose second variable is `total_output_net_capacitance`, which gives 1, 39 and 300 fF. Every sample row first gets a full-history deck at each load, which bisects, measures the delay and saves its state. Then a restart deck at each load starts from the state saved at 1 fF. The table below gives the verdict rules.

| Rule | Bound |
|---|---|
| Qcrit from the saved state against the full history, at every load | within 0.2 fC, the replay bound |
| clock-to-Q delay, at every load | within 2 % |
| restart at 1 fF, where the state was taken, against the full history there | within 0.05 fC (DR21) |
| a point that could not be measured | fails its cell |

The command writes `build/loadclaim/loadclaim.csv`, one line per cell in `verdict.txt`, the states under `build/loadclaim/states/` and `reports/loadclaim.md`, and `make loadclaim` draws `build/plots/loadclaim.png` with matplotlib from the CSV. It also times one DSS row outside the cache with one worker, once as a plain bisection deck and once as a history deck with a restart deck, by the CPU time of the finished ngspice runs from `/proc/self/stat`. Three runs of `make loadclaim`, at commits 2f85c9c, 40ce3ff and cad21c5 with other jobs on the machine's remaining cores, put the saved state's gain at 1.96, 2.25 and 2.61 times as many rows per CPU-minute, so we take it as about two.

`nipcharge qcrit --reuse-state` uses the same restart at the row's own load for the cells that `verdict.txt` lets through, and runs every other cell as before. It reads the verdicts before any run and fails on a missing or garbled file. One deck runs each history of a target once and saves its state, and one restart deck per row then bisects. The replay never reuses a state. We ran it at commit 40ce3ff on sg13g2_dlhrq_1 with all five histories at tt 27 C, outside the cache on two cores. Its 26 rows lay within 0.081 fC of the CI table, since the restart searches the full bracket where the table's later histories start from the narrow one, and the run took 3.0 CPU-minutes.

## Liberty characterisation

`nipcharge liberty --cell CELL --corner tt` characterises a discovered cell at one Liberty corner and writes `build/lib/tt/cells/CELL.lib`, the cell group alone, with the cell model `CELL.json` beside it. `nipcharge merge --corner tt` (`make liberty`) puts every cell file of the corner under the header of the shipped library of that corner, whose units, thresholds, operating conditions and templates we keep. The area comes from the kit's LEF. The models are the corner library's section of the corner, `mos_tt` at tt, at the header's supply and temperature (1.20 V and 25 C).

Every arc is the one that discovery gives, with its related pin, timing type, sense and `when`. The table below says how each kind is measured. Delays are taken between the header's delay thresholds and slews between its slew thresholds, with a straight input ramp.

| Kind | Deck | Measured as |
|---|---|---|
| delay and transition | `decks/timing.sp` with its segment and crossing blocks | one deck per input pin and slew, the loads looped in the control block; each segment writes the stored value through the clock, sets a side state and ramps the pin; the slowest side state of each point and edge stands for the arc |
| energy | the same runs | supply energy over the segment, less the quiet current over it and C·VDD² for each output that rises |
| input energy | the same deck, edges that switch no output | mean over the pin's quiet edges, one axis over the slews |
| pin capacitance | the same deck, at the smallest grid slew | charge over swing, rising and falling |
| leakage | `decks/timing_leakage.sp` | one DC operating point per held state, seeded from a transient that reaches it |
| setup, hold, recovery, removal, pulse width | `decks/timing_constraint.sp` with its search block | search of the offset in the control block to 0.1 ps, one deck per point, side state and start, the greatest kept, with every output loaded by 1 fF, the smallest load of the delay grid |

Setup of a flip-flop is the offset at which clock-to-Q has pushed out by 10 % over a long setup, and hold the offset at which the captured value is lost. A latch has no output edge at its closing edge, so its setup asks that D to Q push out by at most 10 % and the value still be held after the closing edge, and its hold that Q glitch by less than 10 % of VDD and keep its value (DR8). Recovery follows setup, removal follows hold, and a pulse width is the least pulse after which the writing edge still gives its output edge within 10 %.

### Starts

A race depends on what the cell did before it. Stack nodes that float or are weakly driven in the race's start state keep for microseconds what the last writes left on them. So every constraint point is searched from two starts, and the table holds the greater value.

| Start | Before the race |
|---|---|
| `settled` | the DC point at the race's pin levels, with every loop node held through the DC solve at its start level |
| `other` | the value opposite to the start value held from the DC point on, then the start value written by one enabling pulse of a latch or one clock edge of a flip-flop |

In the `other` history a latch closes on the other value, the data pins move to the start value, and the latch opens again and stays open into the race. A flip-flop's clock edge stores the other value, the data pins move a long setup before the next edge, and that edge stores the start value, so Q sits at the race's start value and the reference run still has its clock-to-Q edge. Where an asserted set or reset forces the start value, its assertion takes the place of that write. The history's steps lie 0.8 ns plus the longest ramp of the point apart. A pin that makes one of the race's events moves with the race's own ramp for it, and the other pins move with 20 ps slews. For the hold of sg13g2_dlhrq_1 at D 100 ps and GATE 350 ps the `other` start gives 20.83 ps and the `settled` start 18.05 ps in `latch_hold_from_either_start_agrees_with_a_plain_deck` of `tests/timing_constraint.rs`, whose plain decks give 20.94 and 18.20 ps, because net61 (XN3 passing a high weakly, XN4 off) keeps the lower level that the write of 0 left on it, where the DC point with GATE and D high puts it at 1.03 V.

A save deck runs the `other` history once for each edge, side state and pair of slews and prints every net's voltage at the instant from which the race may begin. Each search of the point restarts from that state through `.ic` without `uic` (DR21), or, from the `settled` start, holds only the loop nodes at their saved levels and lets every other net find its DC level. A trial therefore costs what a trial from one start costs. Each start's search begins from the value that the same start gives at the filled neighbours.

The table holds the greatest value over both starts and every side state. The unseen bench then requires it within the bound of the worst start and within the start bound of each start. The start bound is twice the bound of check C1, 10 % or 4 ps, for every constraint arc. We need it because the starts lie up to 8.07 ps apart in the setup of D rising of sg13g2_dlhrq_1, at 18.6 and 1263 ps, which is 1.12 times the bound there (run S of `reports/liberty-tt.md`). Four tables of sg13g2_dlhrq_1 lie further apart than even that, so they are left out of the written library and stand in `signoff/pending`.

| Left out | Starts apart, worst grid point of run S | Share of the start bound |
|---|---|---|
| D from GATE hold_falling, rise_constraint | 6.20 ps at D 80.82 ps, GATE 2507.4 ps, `other` greater | 1.55 |
| D from GATE hold_falling, fall_constraint | 4.74 ps at D 2507.4 ps, GATE 1574.1 ps, `other` greater | 1.19 |
| D from GATE setup_falling, fall_constraint | 4.64 ps at D 2507.4 ps, GATE 1885.2 ps, `settled` greater | 1.16 |
| RESET_B from GATE recovery_falling | 5.01 ps at RESET_B 516.36 ps, GATE 267.48 ps, `settled` greater | 1.25 |

### The search

The search first finds a bracket whose lower end fails and whose upper end works, from the caller's ends or the wide bracket, and then narrows it until it is at most 0.1 ps wide. The value is the upper end. Where the criterion is a push-out (setup, recovery, pulse width), each run with an output edge gives its push-out less the 10 % limit, and the next trial is the regula falsi estimate from the two ends. The end that two false-position trials in a row keep counts half its excess (the Illinois correction), and an estimate closer than the resolution to an end goes 0.09 ps from that end instead, so that a root as close as the estimate says closes the bracket in one run. The search halves instead where an end has no output edge, or where the last false-position trial left more than three quarters of the bracket, or more than half when it replaced the same end as the one before. Hold and removal, whose criterion is a lost value, always halve. The deck's control block runs these rules on the figures as it prints them, and the judge replays them from the records with `timing::search`, so that a deck which strays from them fails. The first library searched to 0.5 ps by halving alone (DR30).

On one worker at the grid's first point, the setup search of sg13g2_dfrbp_1 reaches a five times finer resolution for one run more than halving did at commit 9f2777e, and the hold search of sg13g2_dlhrq_1, which still halves, needs two runs more. `reports/liberty-tt.md` gives the runs and CPU-seconds of both, from `one_bisection_costs` and `one_hold_search_of_the_latch_costs` in `tests/timing_constraint.rs`.

The grid starts as the shipped one, seven slews by seven loads for delays and four by four slews for constraints. Each arc is then refined. The midpoint of every interval is run along the first and last grid line of the other axis, where the smallest and largest slews and loads bend the tables most. Where a midpoint lies further from the straight line between its neighbours than half the bound plus the measurement's resolution, it joins its axis and its whole row or column is run. This repeats at most three times. Every added point is printed and kept in the cell model. For example, the setup of sg13g2_dfrbp_1 for D rising at a D slew of 18.6 ps is 120.6 ps at a CLK slew of 18.6 ps and 47.1 ps at 516.4 ps, but 67.8 ps at 267.5 ps, where a line gives 83.8 ps, so 267.5 ps joins the CLK axis (DR18). A table is filled in waves along its anti-diagonals. A point whose three neighbours below and to the left are known starts from their parallelogram, the left and lower values less the corner, which a plane meets exactly. A point on the first row or column with two known before it starts from the straight line through them. Both start with the accuracy bound on either side. The first two points of each row and column start from their neighbour's value with 15 % or 10 ps, whichever is larger, and the first point of a table from the wide bracket. A midpoint on trial starts from the value that the table interpolates there, also with the bound on either side, because that is where we expect the value. An end that fails its check moves out, so a poor guess costs runs and moves the result only within the resolution.

### The clock gate

A clock gate has no `ff` or `latch` group, so the timing decks read its latch from the statetable. The clock is the `clock_gate_clock_pin`, the latch is open at the clock level whose rows give a value, and its data is the sum of the rows that give `H`. For sg13g2_slgcp_1 that is a latch open while CLK is low with data `GATE+SCE`. GCLK is its `state_function`, `CLK*int_GATE`, evaluated with the stored value, so the delay arc from CLK runs a side state only where GCLK really moves. A CLK rise needs GATE or SCE at 1 while the latch is open, and a CLK fall needs a stored 1.

The output of a clock gate does not follow its data, so the flip-flop and latch rules would let a late GATE fall start a runt GCLK pulse (DR16). We use these rules instead, each against the CLK rise that closes the latch.

| Race | First event | Criterion |
|---|---|---|
| setup of an enable, GATE rising | GATE | CLK to GCLK pushes out by at most 10 % |
| setup of a disable, GATE falling | GATE | GCLK stays within 10 % of VDD of ground through the high phase |
| hold of an enable, GATE falling | CLK | GCLK ends high |
| hold of a disable, GATE rising | CLK | GCLK stays within 10 % of VDD of ground |
| low pulse of CLK | CLK fall | the pulse writes the other enable, and GCLK makes its edge within 10 % |

The high pulse of CLK writes nothing, so we give it no race and the library has only the low pulse's `fall_constraint` of CLK's `min_pulse_width`. The cell group carries `clock_gating_integrated_cell`, the statetable, the internal pin `int_GATE` and the `clock_gate_*` pin attributes as discovery gives them.

### Corners and the whole library

`nipcharge liberty --corner ss` and `--corner ff` run the same code as tt. Each corner takes its section of the corner library, `mos_ss` or `mos_ff`, and the supply, temperature, thresholds and grids of its shipped header. CI characterises sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt. All six cells at the three corners are built outside CI.

| Target | What it does |
|---|---|
| `make library-grid-CORNER` | refines the cells of a corner that have no committed axes and writes `lib/grids/CORNER/CELL.json`: the four other cells at tt, all six at ss and ff |
| `make library-CORNER` | characterises all six cells on the committed axes, less the groups left out at that corner, and merges `build/lib/CORNER/nipcharge_CORNER.lib` |
| `make library-check-CORNER` | `python/liberty_header_check.py` and `python/liberty_written_check.py` on the merged library |
| `make library-signoff` | all three corners, both checks, then `signoff run signoff/library.toml` |

`python/liberty_header_check.py SHIPPED WRITTEN` reads both libraries with liberty-parser and requires every library-level attribute of the shipped one but its comment, date and revision, its operating conditions and every template that both define to be in the written one with the same text. A library written under another corner's header fails on `nom_voltage`, `nom_temperature` and the operating conditions. CI runs it on the tt library.

### Committed axes

The refinement runs outside CI, and CI characterises on the axes that it found. `make liberty-grid` runs `nipcharge liberty --write-grid lib/grids/tt --run TEXT`, which refines every arc as above and then writes the axes of each table of a cell to `lib/grids/CORNER/CELL.json`, which we commit. It runs with no group left out, so that a group that CI leaves out keeps axes for its next attempt, and it writes its own cell models to `build/grid/tt/cells` (`--out`), apart from CI's.

| Field | Holds |
|---|---|
| `generator` | the command that wrote the file, such as `nipcharge liberty --corner tt --write-grid lib/grids/tt` |
| `run` | the run in the words of its command line, such as `make liberty-grid at commit abc1234` |
| `cell`, `corner` | the cell and the Liberty corner |
| `tables` | one entry for each table, with `group` (the timing group as the characterisation names it, such as `D from CLK setup_rising`), `kind`, and `index_1` and `index_2` in seconds and farads, `index_2` empty for a pulse width |

`make liberty-cells` runs `nipcharge liberty --grid lib/grids/tt`, which reads the file of every cell before any run and then runs exactly its points, with no trial points, so `added_points` of the cell model is empty. A delay arc runs every slew of its axes at every load once, and its delay, transition and power tables all take those axes, so they must share them. Each constraint table is filled on its own axes, because the rise and fall tables of one arc may have been refined apart, in the same waves and from the same predicted brackets as on the shipped grid. A left-out group is not run, and neither is a left-out constraint table. A left-out delay table comes from the runs of the others and is dropped. Input pin energy and capacitance stay on the header's slews.

The run fails, and never falls back to refining, when a cell has no file, naming the cell and the path, or when the file is garbled, with the line and column that serde_json gives. It fails as well when the file names another cell or corner, when an axis has fewer than two points or is not positive, finite and rising, when a table that the run needs is missing, naming the cell, group and kind, and when the file holds a table that the cell does not make, as after a change to discovery. We build serde_json with its `float_roundtrip` feature. Its default reader can return an axis one unit in the last place off the written one, and then the committed run's axes differ from the refining run's.

`python/compare_tables.py A B` compares two folders of cell models and prints, for each cell and table kind, the worst absolute difference at equal axes. It fails, naming the table or file, where the cells, the tables or their axes differ, or where a model is garbled.

### Liberty budget

The constraint bisections hold most of the Liberty CPU time, and most of each race is quiet, so the step cap of the constraint decks sets their cost. We raised it from 20 ps to 100 ps. In run I of `reports/liberty-tt.md` no grid value of a constraint table of the two CI cells moved by more than 0.73 ps, a third of the 2 ps bound, against the library of the CI of commit e26e3c9. With the brackets above, the constraint arcs took about a third less CPU in run F. The delay decks keep their 10 ps cap. In the same comparison a 50 ps cap there moved the fall transition of sg13g2_dlhrq_1 from RESET_B at a 2.507 ns slew and 48.7 fF from 162.6 ps to 178.6 ps, because the output edge then spans only a few steps. The measured costs are in `reports/liberty-tt.md`.

## Liberty benches

`signoff/nipcharge.toml` signs off the written tt library of the CI cells. signoff runs its own checks of the library and four benches of ours, each once at the corner.

| Bench | Command | Prints |
|---|---|---|
| unseen | `nipcharge unseen` | `points`, `over_bound`, `worst_pct`, `worst_ps` and the worst point |
| paths | `nipcharge paths` | `paths`, `over_bound`, `worst_pct` and the worst path |
| mapping | `nipcharge mapping` | `errors`, `flip_flops`, `latches` |
| latch_hold | `nipcharge unseen --arc 'D from GATE hold_falling' --table fall_constraint --point-ps 100,350 --start other` | `points`, `over_bound` |

The latch_hold bench checks one point of review finding DR39, the hold of D falling of sg13g2_dlhrq_1 at D 100 ps and GATE 350 ps after a write of the other value, against the bound. It failed on the library of commit 5ad9527, whose table gives 17.32 ps there. That table is now left out, so the bench finds no group to check and fails, and it stands in `signoff/pending`.

The unseen bench reads the written library back, and for each delay, transition and constraint table runs ngspice at the middle of every cell of its grid and at one point three quarters into the last interval of both axes. A delay or transition point is one direct run, compared with the table's bilinear interpolation against the bound of check C1, 5 % or 2 ps, whichever is larger. A constraint point is checked the way the Qcrit table is replayed. The bench runs save decks of its own at the point, and each side state runs the race from each start at the interpolated value less the start bound, less the bound and plus the bound, in a fixed deck. At the value plus the bound the cell must work in every side state and start. At the value less the bound it must be disturbed in at least one, and at the value less the start bound in at least one side state from each start. Three runs and a reference a side state and start thus prove the table within the bound of the worst start and within the start bound of each, instead of a search of six to nine (DR35). A point that fails any of these counts as over the bound, and the bench prints it with the side, the side states and the starts. `worst_pct` and `worst_ps` are those of the delay and transition points, since a constraint point is only inside or outside its bound. A table of a kind it does not know, or an arc that discovery does not give, fails the bench. The paths and mapping benches are described in `doc/benches.md`.

## Pool and cache

Every ngspice run is a job on a rayon pool. Each worker has its own run folder (`build/runs/wN` for qcrit), where it writes the deck beside a copy of the kit's `.spiceinit`, and each run uses one thread. The cache key is a SHA-256 over the deck text, the `.spiceinit`, every file that the deck reaches through `.include` and `.lib`, cell netlist and model files alike, found the way ngspice finds them, the OSDI files that the `.spiceinit` loads and the ngspice version line. An entry records those inputs as well, and an entry whose recorded inputs differ from this host's, as one filled on another host would, is refused and run again. Cached output is judged again like fresh output, only accepted output is stored, and entries are written through a temporary file and a rename. ngspice can report a control error or an aborted analysis and still exit with 0, so the pool also fails a run whose output shows one. The replay and its scan run with no cache at all.

## Worked example

The CI run of commit c444faa, reported in `reports/qcrit-tt.md`, gave 11.38 fC for qint of sg13g2_dlhrq_1 storing 1 under D=0 GATE=0 RESET_B=1, at `mos_tt`, 27 C and 1.20 V.

With GATE at 0, GATE_B is high and GATE_BB low, so the input stacks XP4-XP3 and XN3-XN4 are off and the feedback stack XP6-XP5 holds qint high from qint_b. RESET_B at 1 keeps the reset at rest, qint_b is the NAND of qint and RESET_B and so sits low, and Q is high. D at 0 puts Db high, so an opening GATE would write 0 into qint. The deck sets the three pins, seeds qint at VDD and qint_b at 0 V, and loads Q.

qint stores 1, so the strike current flows from qint to VSS and pulls it down against XP6 and XP5. A flip means that over the check window qint stays below mid-rail, its partner qint_b stays above, and Q stays below. A run holds when qint stays high, qint_b low and Q high for the whole window. Since 100 fC flips, the bisection halves the bracket from 0 to 100 fC ten times, and the row takes twelve runs. In sign-off the replay strikes this row at its table value minus and plus the bound, about 11.18 fC, which must hold, and 11.58 fC, which must flip.

## Not built yet

`signoff/pending` lists, with its reason, every part of the specification that is not built or not met, and CI prints it. The larger gaps are the Qcrit rows of the other four cells in CI, four dss rows of sg13g2_sdfbbp_1 whose window does not fit the short phase, the arcs that discovery does not derive (listed in the findings), Liberty of sg13g2_sdfbbp_1, the sign-off of the whole library at tt, ss and ff, eight timing groups and tables of the tt library whose unseen points missed the bound or whose starts lie too far apart, the worst case, and every corner and temperature other than `mos_tt` at 27 C and `mos_ss` at 125 C. The review findings and what answers each of them are in `doc/design_review.rst`.
