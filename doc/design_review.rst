Design review findings
======================

The design review of the plan found nine cases before any code was written,
a second review of the plan added four, the review of the first slice added
two (R3), the review of the ring-frame change added five (F1 to F5), the
review of the sigma-bench change five (S1 to S5), issue 42 one (C1) and
issue 45 one (C2).
Each row gives the failing case in our words, its severity, what we changed,
and the test or run that covers it. A row whose part comes in a later slice says so and is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Taking the DUT as element minus reference biases it, because the ICG's
       CLK pin loads the previous inverter about four times as much as an
       INVx1 input does.
     - high
     - DUT figures come from the in_e to q_e crossings of the same runs. The
       paired difference is only reported.
     - ``test_gate_dut_alone_against_the_paired_difference`` on the recorded
       ICGx1 sigma-0 sample, where the paired difference is 7.5 ps high on a
       rising input and 13.2 ps high on a falling one (55.12 and 48.15 ps
       alone), and the DUT section of ``reports/tt_0p50v_25c/ring.md`` for
       every DUT ring. At 1.8 and 3.6 nm the paired difference is given only
       for the ``all`` shards, whose inverter and switch draws equal the
       reference ring's, and the DUT-only shards report the DUT alone.
   * - DR2
     - A 100-sample sigma has about 7 % standard error, so an unpaired 10 %
       comparison fails a correct library often and misses an exchanged edge.
     - high
     - Sigma tables from a DUT-only bench paired with ring element 0, a
       readback check to 0.5 % and a ring check on the same draws.
     - The ring check runs in the stage "sigma benches" of ``opvar build`` on
       the four ring arcs (section "Ring check" of
       ``reports/tt_0p50v_25c/sigma.md``). The readback check runs in the
       stage "sigma library" of ``opvar build`` and in ``opvar liberty``
       (section "Sigma library" of ``doc/method.md``), and both planted sigma
       faults fail it.
   * - DR3
     - CI cannot afford the constraint tables, about 39,000 transients.
     - high
     - Nominal models are a study product with one committed record per
       table point. CI reruns a fixed list of points and writes the Liberty
       from the records.
     - The nominal and constraint rerun stages of ``opvar build``,
       ``test_changed_record_fails_rerun`` in ``tests/test_nldm_records.py``
       and the rerun tests of ``tests/test_constraint.py``. Setup and hold
       use a 4 x 4 template and stop after a fixed count of bisection steps.
   * - DR4
     - An ICG started with CLK high never loads its enable latch, and a
       flip-flop without reset may not give an edge on its first capture.
     - high
     - ICG benches and chains hold CLK low for t1 first. Flip-flop benches
       clock one unmeasured value in first.
     - ICG ring: ``test_gate_ring_without_phase1_is_stuck`` and
       ``test_gate_ring_with_phase1_runs_one_edge`` on recorded outputs of
       ICGx1 setting 0, and ``test_gate_ring_holds_every_clock_low_until_t1``
       on the deck. ICG benches: the CLK source tests of
       ``tests/test_nldm_bench.py``, ``tests/test_constraint.py`` and
       ``tests/test_power.py``. Flip-flop clock-to-Q bench: each sample
       clocks in an unmeasured 0 before it captures a 1 and a 0, and
       ``test_capture_without_a_qn_edge_is_an_outcome_and_never_a_delay``
       runs a recorded output whose capture gives no QN edge, which is
       counted as an outcome. Flip-flop nominal and constraint benches store
       the old value with a fast CLK pulse first
       (``test_flip_flop_table_stores_the_old_value_before_the_measured_edge``,
       ``test_flip_flop_pin_edge_against_the_rising_clk_edge``). ICG chains
       come later (``plan:aocv_tables``).
   * - DR5
     - With fixed seeds a failed sample fails for ever, so treating it as a
       fault blocks a cell permanently.
     - medium
     - Tool failures stop the shard. Circuit outcomes are counted, left out by
       index and printed beside every figure.
     - ``test_failed_launch_lap_voids_the_sample_as_no_oscillation``,
       ``test_other_ngspice_error_is_a_tool_failure`` and
       ``test_outcome_rows_are_left_out_and_counted`` on recorded and written
       outputs, and the outcome count in ``reports/tt_0p50v_25c/ring.md``.
       On a recorded ICGx1 sample with every setting, a missing GCLK crossing
       and one that fails in both passes are tool failures
       (``test_gate_row_with_a_missing_gclk_crossing_is_a_tool_failure``,
       ``test_gate_row_whose_gclk_crossing_fails_in_both_passes_is_a_tool_failure``),
       and the shard stops with no row
       (``test_missing_gclk_crossing_stops_the_gate_shard_with_no_row``).
       Flip-flop bench outcomes are counted beside the figures of
       ``cells.md`` (``test_bench_outcome_is_left_out_by_index_and_counted``).
   * - DR6
     - Step-halving and rerun bounds of 0.05 ps sit below the crossing noise.
     - medium
     - Step halving may move a derived delay by 0.2 ps at most. Three times
       the RMS of that change is the rerun tolerance. Records carry the
       ngspice and OSDI versions.
     - The step-halving shards ``s0p0-step0p5`` of REF and DHLx1, the ring
       rerun stage of ``opvar build`` and
       ``test_rerun_under_other_versions_stops_naming_both``.
   * - DR7
     - INVx1 is not in the SEQ Liberty, and the schematic netlist orders
       ports differently from the SPICE netlist.
     - medium
     - Each name is checked in its own family's Liberty, and port order comes
       from the SPICE netlist only.
     - ``tests/test_kit.py``: kit root nokit, a missing netlist, a misspelt
       cell, and the port order of DHLx1 in both netlists.
   * - DR8
     - A ring sample takes about 175 CPU-s, and a shard written only at its
       end is lost when a session stops.
     - medium
     - Each sample's row is appended when it ends and a shard resumes at the
       next sample.
     - ``test_stopped_shard_resumes_without_rerunning_finished_samples``, and
       the CPU time per sample in the ring report.
   * - DR9
     - Keeping every node of 11 transients takes about 0.5 GB per worker, and
       raw files would fill the disk.
     - medium
     - Only element nodes are saved, plots are destroyed after their
       measurements, no raw file is written and run folders are deleted.
     - Peak memory and disk per worker in the ring report.
   * - R2-1
     - The sigma sub-grid drives the cell through INVx1, which sharpens a slow
       ramp, so the Liberty would state too little sigma at slow slews.
     - high
     - The sub-grid must drive the measured pin with the table's straight
       ramp. INVx1 stays only in the fan-out-of-four bench, and one slow-slew
       sigma point is compared with a separate simulation.
     - The sigma bench drives the measured pin with the straight ramp
       (``test_every_arc_has_a_deck_with_both_output_edges``,
       ``test_side_pins_sit_in_the_state_of_the_arc``) and gives the written
       tables at sigma 0 within 0.38 ps at every point it runs. At the
       slow-slew point (640 ps, 5.76 fF) its sigma agrees with the nominal
       tables' own deck on the same draws within 1.06 % (section "Separate
       deck" of ``reports/tt_0p50v_25c/sigma.md``, the separate-deck part of
       the stage "sigma benches").
   * - R2-2
     - Latch CLK to Q arcs would carry nominal tables but no sigma, which STA
       takes as no variation.
     - high
     - CLK to Q sigma of both latches is measured on the same sub-grid with D
       stable before the opening edge. The build fails when a delay arc of a
       sigma library has no sigma tables and is not left out and pending.
     - The stage "sigma library" of ``opvar build`` parses the written
       library and fails on a delay arc without its four sigma tables
       (``test_gate_fails_a_delay_arc_the_writer_left_without_sigma``). A
       cell with an arc that has no sigma is left out of the library, as both
       latches are until their CLK to Q study runs
       (``plan:sigma/clk_to_q``).
   * - R2-3
     - The 10 % timed-path bound passes with sigma absent or doubled.
     - high
     - The 10 % bound stays, and half of OpenSTA's late-minus-early spread must
       match the chain's 3 sigma within 25 % at both depths.
     - Not yet run: the timed paths are not built
       (``plan:case/timed_path_spread``).
   * - R2-4
     - Setting s closes through SW_s, but the solve gives each element one
       delay as if it always drove its own S switch. With independent switch
       draws the difference lands on elements outside that ring.
     - high
     - Both switches leaving an output (S_k and SW_(k-4)) take the length
       draws of S_k. The gate is unchanged. The ``swindep`` shards keep the
       old independent draws for comparison.
     - ``test_sw_switch_takes_the_draws_of_the_s_switch_leaving_the_same_output``,
       and three samples each of REF and DHLx1 at 3.6 nm with both draws
       (section "Switch draws at 3.6 nm" of ``reports/tt_0p50v_25c/ring.md``).
       The worst error fell from +3.95 to -1.97 ps on REF and from +3.15 to
       -1.59 ps on DHLx1. REF still misses the pooled sigma part at 3.6 nm
       (+19 % rise, +47 % fall), because the first element of each ring is
       driven through SW by another neighbour and its input slew changes.
       That miss is measured in R3-2.
   * - R3-1
     - The stop time allowed twice the three laps, while the laps end near
       2.9 ns for DHLx1, so a third of every transient was wasted. A plain
       trim drops the slow rings, which are the tail that sigma measures.
     - medium
     - The stop is 1.25 times the three laps. A setting whose crossings are
       not complete runs again, alone, to twice the laps, and the row counts
       it. A setting short at both stops stops the shard, or is no
       oscillation when its launch lap never completed.
     - ``test_setting_that_ends_short_runs_again_to_the_long_stop`` and
       ``test_setting_that_ends_short_twice_stops_the_shard`` in
       ``tests/test_ring.py`` on recorded outputs, and
       ``reports/tt_0p50v_25c/ring_cost.md`` (old and new deck side by side).
   * - R3-2
     - REF misses the pooled sigma gate at 3.6 nm. The first element of each
       ring is driven through SW by the last element, so its delay changes in
       that one setting, and a solve with one delay per element cannot follow
       it (with a first-position term per setting the system has rank 33 of
       44).
     - high
     - The first-position change is measured from the recorded crossings and
       reported per shard. Every reported shard is gated. A shard that misses
       is left out of statistics and products and stands on
       ``signoff/pending`` as ``ring:SHARD`` with its error, and the build
       fails when it is still reported or carried by a library. Switch NFIN
       1 to 6 did not bring REF inside the gate.
     - ``ring listed misses`` gate, ``test_listed_miss_is_judged_apart_and_must_still_miss``,
       ``tests/test_build.py`` (left-out check), the first-position tests in
       ``tests/test_ring_gates.py``, and the sections "First position" and
       "Left out" of ``reports/tt_0p50v_25c/ring.md``.
   * - F1
     - The reference ring at 1.8 and 3.6 nm and the all-devices clock-gate
       shards miss the ring's sigma gate (fall +36 % and +27.8 %), while the
       gate must run on every reported shard and fail CI.
     - high
     - Cell rings vary their DUTs alone, and each shard variant names its
       varied roles. The shards that vary the first element's driver
       (reference ring, ``all``, ``switches``) feed no product. They stay
       gated and, where they miss, stand on ``signoff/pending`` by name with
       the measured error, and the build fails when a listed shard passes.
     - The ring gates and the ``ring listed misses`` gate of ``opvar build``,
       ``test_each_variant_varies_its_own_roles`` in
       ``tests/test_ring_frame.py``, and the DUT-only shards of DHLx1, DLLx2,
       ICGx1 and ICGx3 at 1.8 and 3.6 nm in ``reports/tt_0p50v_25c/ring.md``.
   * - F2
     - In the switch-only shard the first element's input switch differs by
       setting, so its derived delays carry the first-position change.
     - high
     - The off-switch comparison uses the direct element delays, which need
       no solve, and the derived delays of the shard feed nothing. The shard
       stays gated. On ten samples it missed the fall sigma by 0.002 ps past
       the 0.2 ps floor and stood on the pending list. At 100 samples it
       passes on that floor alone (fall 0.455 against 0.277 ps, +64 %), so
       its row was taken off.
     - Section "Off-switch comparison" of ``reports/tt_0p50v_25c/ring.md``,
       ``test_direct_spread_against_a_hand_calculation``, and the ring gates
       on the 100-sample shard
       ``DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-switches``.
   * - F3
     - A rerun of an all-devices record under the new draw rule moves its
       delays by about 1 ps, past the rerun tolerance.
     - high
     - The records taken before the change are the variant ``all``,
       unchanged. The manifest records the varied roles and the switch-draw
       scheme, and a resume or a rerun under others stops and names both.
     - ``test_resume_under_other_roles_stops_naming_both``,
       ``test_missing_or_garbled_roles_stop_a_resume``,
       ``test_rerun_of_a_record_under_another_identity_stops``, and the CI
       rerun of sample 1 of ``DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-all``.
   * - F4
     - The budgets did not add up, and CI for six cells would take about
       75 minutes on two cores at the rate measured on eight.
     - medium
     - CI is timed on a clean clone pinned to two cores, and the ring rerun
       list keeps one sigma-0 and one sampled rerun per ring type, and a
       sampled rerun per frame and per switch-draw scheme in use.
     - ``test_ci_reruns_cover_every_ring_type_frame_and_switch_scheme_in_use``, and the
       two-core and eight-core times in section "Cost" of
       ``doc/method.md``.
   * - F5
     - A resumed shard could duplicate or skip samples, or append rows of a
       new frame to an old record.
     - medium
     - Resume goes by the set of recorded samples, rows are written in sample
       order, and the frame is part of the record's identity (F3).
     - ``test_stopped_shard_resumes_without_rerunning_finished_samples`` and
       the F3 tests.
   * - S1
     - A 3 x 3 sub-grid cannot fill ICGx3 CLK to GCLK: at (320 ps, 23.04 fF)
       the delay CV lies under three of the four corners around it, and the
       fill misses by about 10 %.
     - high
     - The sub-grid and the interpolation are settled on a 20-sample pilot
       over the whole 7 x 7 grid of ICGx3 and DHLx1, within half the bound at
       every pilot point off the sub-grid. On the plan's 4 x 4 sub-grid no
       fill held the delay sigma on either arc (best: ICGx3 fall +7.32 % at
       80 ps, 23.04 fF; DHLx1 fall +7.09 % at 80 ps, 5.76 fF), so the study
       runs slews 10, 40, 80, 160 and 640 ps by loads 0.72, 2.88, 5.76,
       11.52, 23.04 and 46.08 fF, where the sigma on linear axes holds (worst
       +4.14 %, DHLx1 rise).
     - Section "Pilot" of ``reports/tt_0p50v_25c/sigma.md``, the pilot-fill
       and check-point parts of the stage "sigma benches" in ``opvar build``,
       and ``tests/test_sigma.py`` (fill off the grid in both axes and in the
       last interval, the check-point bound either side of 10 % and 0.2 ps).
   * - S2
     - The bench has only ring element 0's 100 draws, whose in-ring sigma lies
       12.8 % under the pooled one for DLLx2 rise.
     - medium
     - At the ring's operating point the bench sigma is scaled to the pooled
       in-ring DUT sigma of the 100-sample shard, and the whole table of an
       edge takes that factor. The bench there is the driven one (S3), so the
       factor is the sampling of element 0's draws alone.
     - Section "Level" of ``reports/tt_0p50v_25c/sigma.md`` (DHLx1 0.99 and
       1.00, DLLx2 1.09 and 1.05, ICGx1 0.97 and 1.01, ICGx3 1.00 and 1.02,
       rise and fall, each the pooled sigma over element 0's and element 0's
       over the driven bench), and ``test_level_factor_on_a_hand_built_shard``.
   * - S3
     - The DUT in the ring drives about 0.40 fF up to the delay threshold,
       under the table's first load, so a ring check by table interpolation
       cannot run.
     - medium
     - The ring cells' benches run one more point at the ring's own input
       slew and load, taken from the sigma-0 ring with a probe on element 0
       (``opvar study operating``). The study showed that a straight ramp
       there does not stand for the ring's edge: the clock gates' sigma came
       out 26 to 29 % under ring element 0's, because the ring drives CLK
       through a switch and the edge bends under the gate's own input
       current. So the operating point runs again with the ring's INVx1 and
       switches in front of the pin (the driven shard), and the ring check
       compares that with ring element 0 on the same draws. The tables keep
       the straight ramp of the nominal tables, whose delay they belong to.
     - Section "Operating points" and "Ring check" of
       ``reports/tt_0p50v_25c/sigma.md`` (load 0.390 to 0.403 fF; driven
       bench within 4.9 % of the ring on the latches and 0.6 % on the clock
       gates; the straight ramp against the ring in section "Straight ramp
       against the ring's driver"), the ring-check part of the stage "sigma
       benches", ``test_recorded_operating_point_reproduces_the_committed_one``
       and the ring-check tests of ``tests/test_sigma.py``.
   * - S4
     - The plan claimed that each check catches an exchanged edge on its own.
       An OpenSTA check against the written file passes a swapped file, the
       clock gates' ring edges lie only 0.13 and 0.21 ps apart against a
       0.2 ps floor, and the latches' CLK to Q has no ring.
     - medium
     - The readback check and the OpenSTA stage check compare the written
       tables with figures taken from the raw records apart from the fill
       code. The ring check states per cell whether it could tell a swap.
       The latches' CLK to Q gets an INVx1-driven clock bench.
     - The readback check of the stage "sigma library", which the planted
       faults ``icgx1_sigma_swapped`` and ``sigma_ns_as_ps`` fail (ICGx1 rise
       delay sigma 2.3366 against 3.1531 ps, and every figure at a thousandth
       of the records), and ``test_readback_catches_exchanged_edges``. The
       stage "sigma stage check" times one stage of each arc in OpenSTA and
       holds late minus nominal to three times the sigma from the records
       (``test_the_expected_sigma_comes_from_the_records_and_not_the_library``,
       ``test_a_sigma_off_by_two_fails_on_both_edges``). The latch clock bench
       is not built (``plan:sigma/clk_to_q``).
   * - S5
     - The budget took 4 CPU-s a point for every arc; alone at a 1 ps step
       the arcs took 2.4 to 6.4 CPU-s.
     - medium
     - The budget is restated from per-arc costs, and each closing note gives
       the CPU seconds per transient.
     - Section "Cost" of ``reports/tt_0p50v_25c/sigma.md``: one transient
       with both output edges cost 1.75 (DHLx1), 1.89 (DLLx2), 2.89 (ICGx1)
       and 3.00 CPU-s (ICGx3) with eight workers, 8.7 CPU-h for the four
       1.8 nm studies at 33 points.
   * - C1
     - Setups came from ``uic`` benches whose pin moved shortly before the
       edge; with D settled, DFFHQNx2 failed its 52.15 ps (640 / 640 ps,
       0.50 V).
     - high
     - Operating-point start; every point the worse of moved and settled
       histories.
     - ``tests/test_settled_setup.py``
   * - C2
     - Both latch histories opened the latch shortly before the event; held
       transparent from the operating point, DLLx2 failed its 129.30 ps
       (10 / 640 ps, 0.50 V).
     - high
     - A transparent history for latch setup and hold; every point the worst
       of three.
     - ``tests/test_transparent_setup.py``
