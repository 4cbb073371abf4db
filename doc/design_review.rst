Design review
=============

This table carries every finding of the review of the architecture, with the case that
failed, the fix that the design took and the test or run that covers it in this project. A
finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

The first review (DR1 to DR11) was made on the plan before any design work. The second
(DR12 to DR17) was made later by reading the plan and the specification, and each of its cases
was checked against what is built here. The third (DR18 to DR22) covered the Liberty, load
claim and budget parts of the plan, with short ngspice runs at tt and one Yosys run. Its
Liberty parts are built for the two CI cells at tt. The fourth (DR23 to DR27) covered the histories
of the other four cells, the worst case and full table, the narrow history bracket and the CI
budget, by reading the kit netlists, the deck templates and the measured CI run of commit
7046a77. The fifth (DR28 to DR37) came from running the plan: the histories of the other four
cells, the Liberty in CI on two cores, and checks written apart from the project against the
first library.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - ngspice sets no breakpoint inside an ``exp`` source, so with a 1 ns step cap the
       sg13g2_dlhrq_1 search stepped over the strike and found no flip up to 100 fC.
     - The strike is a PWL source with vertices at most tau_rise/5 and tau_fall/10 apart,
       and every run measures its delivered charge and fails the row beyond 1 %.
     - ``tests/decks.rs``: ``step_cap_of_one_nanosecond_gives_the_same_value`` bisects qint
       storing 1 at a 5 ps and a 1 ns cap and requires them within the 0.2 fC bound;
       ``strike_two_percent_heavy_fails_the_row`` runs a copy of the deck whose source
       carries 2 % too much; ``delivered_charge_and_peak_match_the_hand_value`` compares
       the delivered charge and peak current at I0 = 1 mA with the hand values 90 fC and
       0.697 mA; ``check_runs`` has unit tests just inside and past 1 % on both sides.
   * - DR2
     - high
     - The replay at the table value plus and minus 0.2 fC depends on where the steps fall
       over the pulse onset.
     - One option line for every Qcrit and replay deck (``reltol=1e-4 chgtol=1e-16
       method=gear``) and the PWL pulse.
     - ``half_step_and_tighter_reltol_move_the_value_by_less_than_a_quarter_bound``
       re-bisects qint storing 1 at a 0.05 fC step and ``reltol=1e-5`` and requires less
       than 0.05 fC of movement.
   * - DR3
     - high
     - A storage scan at 50 fC marks stack, clock and reset nets that upset Q, so a clean
       build fails and the dropped-node fault can't be caught; at ff -40 C it can miss a
       node.
     - The scan strikes with the top of the bracket, 800 fC, and marks a net only if the
       struck net itself stays flipped. Nets that upset the output and recover are kept
       apart and get their own table rows (DR12).
     - The ``storage_unmarked`` and ``storage_unlisted`` rows pass on the clean CI cells,
       and the ``dropped_storage_node`` fault fails ``storage_unlisted``. Their findings
       rows belong to the findings file, which is not built yet (``spec:R5:findings``).
   * - DR4
     - medium
     - A strike 200 ps after the master closes lands inside the clock-to-Q transition at
       the slow corner, so a normal write counts as a flip at 0 fC.
     - Each history's run without a strike measures when every net has settled within
       1 % of VDD of its level at the end of the span and strikes 200 ps later; every
       search starts with a 0 fC run that must hold, and a flip is judged against the
       output level that discovery predicts, or for an upset row the level that the
       storage scan saw in that state.
     - ``bracket`` refuses a row whose unstruck run did not hold (unit test
       ``unstruck_flip_fails``), so every row of the CI table, all five histories at
       ``mos_tt`` 27 C and the first at ``mos_ss`` 125 C, has passed its 0 fC run.
       ``two_percent_strike_lands_in_the_short_high_phase_by_hand`` in
       ``tests/decks.rs`` checks the strike instant of the master of sg13g2_dfrbp_1 at
       2 % duty against the clock edges worked out by hand.
   * - DR5
     - high
     - The second history of a slave node can't start from the opposite state under a
       deck-wide ``.nodeset``, so it silently equals the first.
     - Each history sets its own pins and seeds through parameters changed with
       ``alterparam`` before ``reset``; the second history reads the struck node just
       before the write edge in every run and fails unless it sits at the opposite rail.
     - ``second_history_seeded_to_its_target_fails_the_opposite_rail_check`` in
       ``tests/decks.rs`` seeds the second history of net5 of sg13g2_dfrbp_1 to its target
       and requires the row to fail that check; the unit test
       ``second_history_needs_the_opposite_rail_before_the_write`` covers the limit and a
       missing reading. The twelve second-history rows of the CI table passed the check.
   * - DR6
     - medium
     - At 300 fF and ss 125 C the Q buffer of sg13g2_dlhrq_1 is too slow for a 1.5 ns
       window, so flips count as holds.
     - A flip is judged on the struck loop and confirmed at Q, and the settling window
       stretches to the measured clock-to-Q plus 0.5 ns.
     - Every deck writes both levels through the output loop and measures the clock-to-Q
       delay; ``check_window`` refuses a deck whose window differs from the rule, and
       the unit test ``settling_window_follows_the_clock_to_q_delay`` covers the rule on
       both sides of 1.5 ns. At the CI sample's 10 fF the delay stays far below 1 ns, so
       the window keeps its floor there. ``make loadclaim`` runs its full-history and
       restart decks at 1, 39 and 300 fF at tt 27 C, where clock-to-Q at the next launching
       edge reaches 1.12 ns at 300 fF (``reports/loadclaim.md``), and every one of its 54
       points gave a value. The rows at 300 fF on the slow corner are not run; pending as
       ``spec:DR6:slow-corner``.
   * - DR7
     - medium
     - At 2 % duty and a 100 ns period the check window ends after the next pin edge, and
       sg13g2_slgcp_1's GCLK falls with CLK whatever the latch holds.
     - A 200 ns period, a failed row where the window can't end 200 ps before the next
       edge, and sg13g2_slgcp_1 judged on ``int_GATE``.
     - The dss-2 and dss-98 rows of both CI cells fit their 4 ns phases. The unit tests
       ``window_just_inside_and_past_two_hundred_picoseconds`` and
       ``running_clock_row_checks_its_period_count_and_edge`` cover the rule. sg13g2_slgcp_1
       is struck in its CLK high phase and judged on ``int_GATE``, confirmed at GCLK.
       ``clock_gate_window_just_inside_and_past_the_falling_edge`` puts a dss-2 strike 1 ps
       inside and 1 ps past the limit, and
       ``clock_gate_strike_at_two_percent_lands_in_the_short_high_phase_by_hand`` runs a
       dss-2 row in ngspice against the edges worked out by hand.
   * - DR8
     - high
     - A latch has no output edge at its closing edge, so a clock-to-output push-out gives
       no setup or hold for sg13g2_dlhrq_1.
     - Latch setup and hold defined on D to Q push-out, the held value and the Q glitch.
     - ``src/timing/constraint.rs`` bisects the latch's setup and hold on these criteria.
       ``every_arc_of_the_latch`` in ``tests/timing_constraint.rs`` (ignored in CI, about a
       minute) runs each constraint of sg13g2_dlhrq_1 at the first grid point in plain decks
       and requires the cell to work at the value and fail 30 % short of it. signoff's
       ``arcs`` check does the same at one grid point of the written library in
       ``signoff/nipcharge.toml``, and a trial sign-off of the sg13g2_dlhrq_1 library at
       commit 0e02f04 passed all 43 of its items.
   * - DR9
     - medium
     - A 50-period steady-state limit makes CI take about 75 minutes on two cores.
     - A 20-period limit, the steady count stored and reused, budgets at the limits.
     - The limit is a count of data periods (``Clocking::limit``), the steady count is the
       ``periods`` column of the table, and the replay runs exactly that many periods.
       The unit tests ``steady_just_inside_and_just_past_a_millivolt``,
       ``settling_only_after_the_limit_fails`` and ``garbled_or_empty_samples_fail`` cover
       the steady-state rule on recorded samples, and
       ``twice_the_steady_periods_gives_the_same_value`` in ``tests/decks.rs`` re-bisects a
       dss-50 row of sg13g2_dlhrq_1 after twice its steady periods and requires the value
       within the 0.2 fC bound. ``.ci/run`` prints its elapsed time, 2268 s on two cores
       on a clean clone of commit a078454 with 1129 s of it in the planted faults. ``make bench`` is not
       built; pending as ``spec:bench``.
   * - DR10
     - medium
     - The load claim over every row and load costs about five times the table.
     - A stated sample.
     - ``nipcharge loadclaim`` takes one storage node per loop of all six cells, both
       states, dss-50, at the loads read from the shipped tt library, and
       ``reports/loadclaim.md`` names its sample, its CPU-minutes and the run that made it.
       The unit test ``load_axis_of_the_shipped_tt_library`` in ``study::loadclaim`` reads
       1, 39 and 300 fF from the file.
   * - DR11
     - medium
     - A cache filled on another host with another ngspice or kit is accepted under local
       keys.
     - Each entry records the executing host's ngspice line and file hashes, and only
       entries equal to the local inputs are accepted.
     - ``src/sim/cache.rs`` tests: an entry stored with a different recorded hash or
       version line is refused, and one byte changed in a copied corner file or in a file
       that it includes changes the key. ``src/sim/pool.rs`` tests that a refused entry is
       run again and replaced.
   * - DR12
     - high
     - Clock and reset buffers such as ``GATE_B`` upset the cell and recover, but the plan
       puts their Qcrit only in the findings file, so ``worst`` can report a higher charge
       than the cell's weakest net, and the storage flip rule can't measure them.
     - Every net that the storage scan finds to upset the output and recover gets rows of
       the Qcrit table, kind ``upset``, one per level, pins and stored state. The strike
       goes on that net and the flip is judged on the loop that holds in that state (the one
       driving the output where it holds), confirmed at the output. The replay expects these
       rows from its own scan and replays them like the storage rows.
     - Built at ``mos_tt``, 27 C. The CI run recorded in ``reports/qcrit-tt.md`` gave 20 upset rows for the CI cells, whose
       least charge was 31.5 fC (``GATE_B`` of sg13g2_dlhrq_1), against 11.4 fC for the
       weakest storage node; the replay bench replays all 32 rows. Unit tests
       ``upset_row_watches_the_holding_loop`` and ``upset_where_no_loop_holds_fails``. The
       worst case that reads them is not built yet (``spec:R6``).
   * - DR13
     - high
     - With pin states taken from the discovered nodes, the scan can't see a loop that
       discovery missed, since the missed loop is transparent in every state it tries.
     - The scan takes its states from the port list alone: every ordered pair of input
       vectors, one held and then the other applied, which reaches both clock levels with
       both stored values.
     - Built. The scan strikes every internal net in each distinct state that the 64 ordered
       pairs of each cell reach. ``make qcrit`` in the CI run of commit e7f8755 on two cores
       found 10 states of sg13g2_dlhrq_1 and 12 of sg13g2_dfrbp_1.
       Unit test ``marked_node_outside_its_holding_state_is_unlisted``.
   * - DR14
     - high
     - Most of the delivered table is never replayed or scanned, because the full table is
       a target outside CI.
     - The full-table target must run the replay and the scan for every cell, corner and
       temperature, with expected row counts, and no release is cut unless all five counts
       are zero.
     - Not built yet (only the CI sample exists); the rule stands in the pending row
       ``spec:full-table``.
   * - DR15
     - medium
     - A missed storage node passes when its component holds another storage node, as
       ``net5`` of sg13g2_dfrbp_1 shares one with ``net4``.
     - A marked net counts as accounted for only if conducting transistors, at the levels
       of that state, join it to a discovered node whose loop holds under those pins. A net
       that reaches no rail through conducting transistors floats and is counted apart.
     - Built. The ``dropped_storage_node`` fault drops ``net5`` of sg13g2_dfrbp_1 and
       ``qint`` of sg13g2_dlhrq_1 and must fail ``storage_unlisted``. Unit tests
       ``node_that_discovery_left_out_is_unlisted`` and
       ``floating_stack_node_is_not_storage``.
   * - DR16
     - medium
     - The flip-flop and latch setup rules let sg13g2_slgcp_1 start a runt GCLK pulse when
       GATE falls just before CLK rises.
     - Disable setup of the clock gate defined by GCLK staying below 10 % of VDD through the
       whole high phase, enable setup by at most 10 % push-out of CLK to GCLK.
     - Built in ``Behaviour::gate_race`` (``src/timing/race.rs``), with the holds and the low
       clock pulse of the clock gate, described in ``doc/design.md`` under "The clock gate".
       ``clock_gate_races_follow_the_enable_and_disable_rules`` checks the races planned for
       the hand-written clock gate of ``tests/cases/discovery``.
   * - DR17
     - medium
     - With time constants other than the defaults every row fails the 1 % charge check:
       cut at 5 tau_fall, a 50/100 ps pulse loses 1.35 % and a 10/500 ps pulse runs past
       the start of the check window.
     - The PWL runs until less than 0.001 % of the charge remains, each segment carrying the
       double exponential's own charge; the check window opens after the pulse has ended.
     - Built. ``other_time_constants_deliver_their_charge`` runs 50/100 ps and 10/500 ps in
       ngspice and passes the charge check; ``charge_follows_the_double_exponential_at_every_instant``
       checks the charge delivered up to every instant. Clock phases that fit a long pulse belong to the clocked
       histories, pending as ``spec:R2:dss``.
   * - DR18
     - high
     - Setup of sg13g2_dfrbp_1 at tt with an 18.6 ps D slew is 117.4 ps at a CLK slew of
       18.6 ps and 45.1 ps at 516.4 ps, but 65.5 ps at the midpoint, where the shipped 4 by 4
       grid interpolates 81.3 ps. That is 24 % off against a bound of 3.3 ps, and a check of
       the delay and slew tables alone would never see it.
     - Constraint tables are refined and checked at points between the grid like the delay
       and slew tables, with CLK slew points below 0.516 ns added where the bound needs them.
     - Refinement in ``src/timing/characterise.rs`` adds 267.5 ps to the CLK-slew axis of this
       table, and the ``unseen`` bench counts constraint points among its points.
       ``setup_at_the_first_clock_slew_midpoint_lies_within_the_bound_of_the_written_table``
       in ``tests/liberty_written.rs``, run by ``make liberty-tests`` in CI, bisects the
       setup at 18.6 ps and 267.5 ps directly and holds it within the bound of the written
       table. The helper test ``setup_over_the_first_clock_slew_interval`` gave 120.56,
       67.78 and 47.11 ps at CLK slews of 18.6, 267.5 and 516.4 ps.
   * - DR19
     - high
     - One setup bisection costs 6 to 9 s, so a flip-flop corner on the shipped grid with its
       unseen constraint points costs 20 to 29 CPU-minutes. A CI Liberty sample of four
       cell-corners would cost 80 to 116, which can't fit 60 minutes on two cores beside the
       Qcrit sample.
     - The CI Liberty sample is sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt. All six cells at tt,
       ss and ff are signed off by a second configuration outside CI, whose verdict a release
       needs. Budgets come from measured bisection costs.
     - Measured, and not met on two cores. One setup bisection from a neighbour's bracket
       took 2.3 CPU-seconds (9 runs) at commit d98315d, after the saved-write start and the
       100 ps step cap of the constraint decks. The characterisation of the two CI cells took
       50.2 CPU-minutes and the sign-off with its unseen bench 23.1 in the clean-clone CI of
       d98315d on two cores, which took 4763 s in all (``spec:C3:ci-time``). ``make bench``
       is not built (``spec:bench``).
   * - DR20
     - high
     - With Liberty for sg13g2_dlhrq_1 only at tt, a configuration judged at tt, ss and ff
       misses the cell at two corners, and Yosys stops on a design with a latch when the
       library has none (``$_DLATCH_P_ cannot be legalized``).
     - Every cell of a configuration has Liberty at every corner of that configuration, and
       the CI configuration holds tt only.
     - The ``mapping`` bench maps ``synth/shift.v``, three flip-flops and a latch, with every
       library of the corner, and ``signoff/nipcharge.toml`` holds the mapped flip-flops at 3
       and latches at 1. ``a_library_without_a_latch_gives_mapping_errors`` in
       ``tests/benches.rs`` maps it with a library that has no latch and requires errors.
       Only tt is built (``spec:R5:liberty``).
   * - DR21
     - high
     - Restarting a saved state of sg13g2_dfrbp_1 through ``.ic`` on every named net with
       ``uic`` corrupts it. At t = 0 net2 reads 0.86 V against the 0 V set, and within 10 fs
       net5 reaches 1.86 V, because ``.ic`` names none of the PSP devices' internal nodes.
       Without ``uic`` every net holds within 1 µV for 200 ps.
     - A saved state is restarted through ``.ic`` without ``uic``, so that the DC solve starts
       from the saved voltages. Before any load is compared, the restart at 1 fF must give the
       full-history Qcrit within 0.05 fC.
     - ``restart_at_the_same_load_reproduces_the_full_history_and_one_with_uic_does_not`` in
       ``tests/decks.rs`` bisects qint of sg13g2_dlhrq_1 storing 1 under dss-50 to 0.02 fC
       from the full history and from its state restarted at the same load, and requires
       the two within 0.05 fC and the clock-to-Q delays within 2 %. A copy of the restart
       deck with ``uic`` added to its ``tran`` lines must miss, and in the test run it
       failed its row with qint at 1.2349 V before the strike. The unit tests of
       ``qcrit::state`` fail a state without a net, naming it, and a garbled line, naming
       its number. ``nipcharge loadclaim`` fails a cell whose restart at 1 fF misses the
       full history by more than 0.05 fC (``holding_cells_read_from_the_verdicts``).
   * - DR22
     - medium
     - A fault build that reruns the Qcrit rows of the cell that it touches recomputes
       sg13g2_dfrbp_1 on the long pull-down netlist, so the replay meets a table made from
       that same netlist and the fault goes uncaught.
     - The long pull-down fault edits the netlist alone and reruns nothing, so that the table
       of the clean build meets the edited netlist. Faults that patch code rebuild only the
       stage that they change.
     - Built. The ``long_master_pulldown`` fault of ``signoff/qcrit.toml`` runs
       ``tests/faults/long_master_pulldown.sh``, which doubles ``l`` of XN6 in
       ``build/netlist/sg13g2_dfrbp_1.sp`` and nothing else, and must fail
       ``replay_below_holds``. Its build must keep editing the netlist alone.
   * - DR23
     - medium
     - sg13g2_slgcp_1 with CLK at 1 and ``int_GATE`` at 1: an 800 fC strike on net5 pulls
       GCLK low while the pulse lasts, and GCLK is high again before the window ends. The
       scan reads levels only at the end of the window, so the net gets no row.
     - The clock gate's output gets a glitch rule. The scan, the search and the replay record
       GCLK's minimum and maximum from the strike to the end of the window at both CLK
       levels, and a strike that takes GCLK across mid-rail at any instant gives a row of kind
       ``glitch``.
     - Built. ``net5_struck_with_clock_and_enable_high_gives_a_glitch_row`` runs the scan of
       sg13g2_slgcp_1 in ngspice and finds the glitch row of net5 with CLK and ``int_GATE``
       high. The unit tests of ``qcrit::scan`` take GCLK just past and just short of mid-rail,
       a deep and a shallow dip in both orders, a flipped ``int_GATE`` that gives a glitch row
       beside its mark, and a latch whose output dip is no glitch, and
       ``glitch_counts_one_instant_of_the_output_across_mid_rail`` checks the deck's test.
       ``signoff/qcrit-27c.toml`` replays the glitch rows. The plain deck of DR29 checks the
       glitch row of ``int_GATE`` apart from its storage rows.
   * - DR24
     - high
     - On two cores the three faults that need a replay figure each run the whole replay
       bench, about 300 s each, so CI would take about 32 minutes before the Liberty and 52
       to 61 minutes with it.
     - The inverted-polarity fault rebuilds the program alone and keeps the clean table, the
       replay is grouped per node and state, and the Liberty enters CI only with its measured
       time on two cores.
     - Built but for the Liberty. The ``inverted_polarity`` fault of ``signoff/qcrit.toml``
       builds with ``cargo build --release`` and must fail ``replay_above_flips``, and
       ``.ci/run`` prints the time of each step. The replay runs one deck per target with
       each of its histories in turn (``shared_decks`` in ``qcrit::replay``). On a clean
       clone of commit a078454 on two cores, ``signoff run signoff/qcrit.toml --only faults``
       took 1569 s against 1561 s at commit 7046a77. The inverted-polarity fault itself
       fell from 1260 s to 651 s, but signoff runs two faults at a time, so the group now
       waits on the three faults that replay, 507 to 592 s each, and on the clean baseline
       that ``--only`` adds, 456 s. Within the whole run of ``.ci/run`` the faults took
       1129 s. The Liberty is not built; pending as ``spec:R5:liberty``.
   * - DR25
     - medium
     - The full table can't come under 8 CPU-hours, because the narrow bracket and state
       reuse shorten only the history searches, while the replay, the scans and the upset
       rows stay. One sign-off over 15 pairs would take about 3.8 hours on two cores.
     - Table and replay are budgeted apart, with 10 and 5 CPU-hours as goals, and the sign-off
       is split by temperature into three configurations of five corners each.
     - Not built yet; pending as ``spec:R6``, ``spec:corners`` and ``spec:full-table``. The
       worst-case issue (issue 18) builds it and reports the CPU-hours of each pair and each
       configuration.
   * - DR26
     - low
     - With the narrow bracket, net6 of sg13g2_dfrbp_1 storing 1 at dss-50 would be struck
       only near its first-event value and never at 0 fC, so DR4's test could not run for most
       storage rows, and the bracket reader rejects a first run that is not at 0 fC.
     - Every row still runs 0 fC first, and the narrow bracket replaces only the start of the
       bisection.
     - Built. The unit tests of ``qcrit::deck`` run the bisection template in ngspice around
       a stand-in strike, with a first run at 0 fC in every case: both ends inside, a lower
       end that flips, a history above the first event, three moves in each direction just
       inside and just past the limit, and the first history and a history with no first
       value on the full bracket. ``record::bracket`` judges every row of ``make qcrit`` and
       refuses a first run that is not at 0 fC.
   * - DR27
     - low
     - The strike-time sweep's last instant at the end of a 100 ns hold phase puts the 1.8 ns
       window past the next pin edge, which the 200 ps rule fails.
     - The sweep's last instant is the latest whose window ends 200 ps before the next pin
       edge.
     - Not built yet; pending as ``spec:R6``. The worst-case issue (issue 18) builds the
       sweep, with a test of the last instant just inside and just past the limit.
   * - DR28
     - high
     - In sg13g2_sdfbbp_1, DbLatchM storing 1 at dss-2 and three more dss rows, p-channel
       stack nodes of the master creep after the closing edge, so the settling time comes
       late and the check window ends 45 ps past the 200 ps margin of the 4 ns short phase.
     - The settling time counts driven nets only, and a floating net's voltage at the strike
       is printed with the row.
     - Built, with DR33. ``discover::drive`` sorts the nets at the row's pins and storage
       levels, and its unit tests take the kit latches, the master of sg13g2_sdfbbp_1 and
       ``tests/cases/discovery/clocked_inverter_latch.sp``. In ``tests/decks.rs``,
       ``strike_waits_for_no_floating_or_weak_stack_node`` runs that latch's second history,
       where net1 floats and net4 meets latch_b through XP5, and both are still more than
       the 1 % band from their final level at the strike.
       ``settling_band_and_instant_place_the_strike`` runs the deck's settling lines on
       stand-in waveforms, with a driven net that leaves the band 1 ps before and 1 ps after
       a given instant and a dip 0.99 % and 1.01 % of VDD deep. In ``make qcrit-all`` with
       the program of commit 3e9e280 the four rows passed with 1133 and 1345 ps between the
       end of the check window and the next pin edge (``reports/histories.md``).
   * - DR29
     - medium
     - sg13g2_slgcp_1, ``int_GATE`` storing 1 at dss-50, table 46.63 fC: struck at 46.43 fC,
       ``int_GATE`` holds but GCLK falls to -0.01 V and recovers, because the glitch charge
       lies below the storage charge.
     - The second simulation checks the storage row on ``int_GATE`` and GCLK's level at the
       end of the window, and the glitch row on GCLK's excursion, each at its own value. The
       plain deck had asked GCLK to stay above mid-rail from the strike on at the storage
       value minus the bound, which the run above disproved.
     - Built. ``tests/decks.rs``: ``clock_gate_storage_and_glitch_rows_in_a_plain_deck``
       searches ``int_GATE`` storing 1 and 0 at dss-50 and the glitch row of ``int_GATE``
       storing 1 under the first history with the product's decks, then strikes a deck of its
       own, driven by the same stimulus, at each value less and plus the bound. At commit
       3e9e280 the storage row of a stored 1 gave 46.53 fC. At 46.33 fC ``int_GATE`` held
       and GCLK ended at 1.2 V after a dip to -0.015 V, and at 46.73 fC ``int_GATE`` flipped
       and GCLK ended at 0 V. The glitch row gave 46.24 fC, with GCLK's least level 0.71 V
       at 46.04 fC and 0.45 V at 46.44 fC.
   * - DR30
     - high
     - Five groups of the first tt library missed the unseen bound in the interior of their
       tables, where the refinement never looks, and the 0.5 ps search resolution on the table
       and on the direct run used half of the 2 ps bound.
     - Constraint search to 0.1 ps, refinement outside CI along every grid line with its axes
       committed, and unseen points one third into each interval.
     - Partly built. The 0.1 ps search and the committed axes are in (see DR32 and DR35). The
       refinement along every grid line and the new unseen points are not built yet, and the
       five groups stay out of the library, each in ``signoff/pending`` with its error
       (issue 25).
   * - DR31
     - high
     - sg13g2_dfrbp_1 at tt, CLK rising with Q rising: the supply gives 25.66 fJ for the
       event, and Q ``rise_power`` and Q_N ``fall_power`` both hold 25.60 fJ, so OpenSTA's
       ``report_power`` counts the event twice.
     - The event's energy is divided among the outputs that switch in it, and a second
       simulation compares ``report_power`` with the ngspice supply energy.
     - Not built yet; pending as ``spec:DR31:energy-split`` (issue 25).
   * - DR32
     - high
     - CI of commit 9f2777e on two cores took 5238 s and 161 CPU-minutes, the Liberty sample
       54 of them, and the three replay faults each reran the whole replay bench at both
       corners, 37 CPU-minutes of faults.
     - The replay faults name project rows at ss alone, and CI characterises on committed
       axes with the faster search.
     - Partly met. In run P of ``reports/liberty-tt.md`` the fault group alone took 1578 s
       on two cores at commit 9f2777e and 1104 s at commit b8ac4d2, and the three replay
       faults were caught at ss with 6, 12 and 6 rows over. The clean-clone CI of commit
       b8ac4d2 (run O) took 3888 s and 118.4 CPU-minutes, the Liberty step 40.2 of them and
       the fault group 537 s, and that of commit 285ad4e on a quiet machine (run R) 3653 s and
       111.9 CPU-minutes. Both are past 60 minutes on two cores, and the figure stands in
       ``signoff/pending`` as ``spec:C3:ci-time``.
   * - DR33
     - high
     - The fix of DR28 leaves its own row failing: net1 and net10 of sg13g2_sdfbbp_1 are
       driven through p-channel devices passing 0, so the evaluator calls them driven, and net1
       still moves 16 mV in the last 1.45 ns of the phase.
     - Nets whose every conducting path passes the level through a device of the other
       polarity are left out of the settling time too.
     - Built, with DR28. ``sdfbbp_master_stack_nodes_are_weak`` finds net1 and net10 weakly
       driven in DbLatchM storing 1 and DbbTG storing 0, and net2 and net3 in pre_q storing
       0 and DbbLatch2 storing 1. ``polarity_of_the_passing_device_decides`` takes a
       p-channel and an n-channel device passing each level. In ``make qcrit-all`` net1 sat
       at 0.427 V at the strike of DbLatchM storing 1 at dss-2.
   * - DR34
     - high
     - After the split of DR31, OpenSTA still adds CLK's own input energy on every toggle,
       about 7 fJ for a quiet edge of sg13g2_dfrbp_1, so a switching edge would read about
       32.8 fJ against 25.7 fJ simulated.
     - The related pin's own energy at that slew is subtracted from each output event before
       it is divided.
     - Not built yet; pending with DR31 as ``spec:DR31:energy-split`` (issue 25).
   * - DR35
     - high
     - The planned CI column put the Liberty sign-off at 15 CPU-minutes against 23 to 26
       measured, and a 0.1 ps search makes its hold and removal points dearer, 8 runs instead
       of 5 for 216 of 489 unseen constraint points.
     - Unseen constraint points are checked at the table value plus and minus the bound, two
       runs per side state, as the Qcrit table is replayed.
     - Built. The unit tests of ``src/timing/unseen.rs`` take a point just inside and just
       past the bound on either side, and one side state disturbed below the value in either
       order. In runs N and O of ``reports/liberty-tt.md`` the bench checked 573 constraint
       points on both sides and 1072 delay and transition points as values, none over the
       bound, and the scaled-table fault was caught. The Liberty sign-off took 619 s and 20.0
       CPU-minutes in run O against 721 s and 23.1 in run H.
   * - DR36
     - medium
     - The refinement's half-bound rule along each axis lets both axes' errors add inside a
       cell: a hold cell near 20 ps whose midpoints lie 0.95 ps off along both axes adds no
       point, and bilinear interpolation a third of the way in misses by about 1.87 ps.
     - The refinement also judges the centre of every cell against half the bound.
     - Not built yet; pending as ``spec:DR36:cell-centres`` (issue 25).
   * - DR37
     - medium
     - The clock gate's storage rule asked for GCLK low when ``int_GATE`` flips, but for
       ``int_GATE`` storing 0 a flip raises the enable and GCLK rises and stays high, so
       every stored-0 row would count as held.
     - GCLK must sit at the level of the flipped enable at the end of the window.
     - Built, in the plain-deck test of DR29. ``int_GATE`` storing 0 gave 53.27 fC at
       commit 3e9e280. At 53.07 fC it held with GCLK at 0 V at the end of the window, and
       at 53.47 fC it flipped with GCLK at 1.2 V.
   * - DR39
     - high
     - The latch hold at D 100 ps and GATE 350 ps was 17.32 ps, and 20.94 ps after a write
       of the other value.
     - Each race runs from two starts, the greater kept.
     - ``latch_hold_from_either_start_agrees_with_a_plain_deck``.
