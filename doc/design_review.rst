Design review
=============

This table holds every failing case that the reviews of Utsig found, with its severity, the fix or
the reason for none, and the test or run that covers it. DR rows come from the design review of the
plan, SR rows are the four cases of its second review, and RV rows come from the reviews of the
first cells (clkbuf_4 and dfrtp_2 at tt) and of the sensitivity path. RF rows are the other findings of that review, numbered
as its items. A row that is open names the pending row (in signoff/pending) or the command it
lands with.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - A 10% gate on a plain 200-sample sigma estimate fails correct arcs by chance. The sample
       sigma has a 5% standard error and a semi-deviation 7.9%, which misses 10% in 21% of trials.
     - serious
     - The judged estimate is the paired one (the sensitivity surrogate on each sample's read-back
       draws as a control variate) with a bootstrap interval. The plain estimate is printed beside
       it.
     - Covered. ``utsig check sigma`` (src/check/sigma.rs, a CI stage) judges the paired estimate
       of src/mc/paired.rs and prints the plain one with its interval beside it.
       ``paired_holds_where_plain_misses``, ``paired_does_not_follow_a_wrong_surrogate``,
       ``paired_sigma_of_a_linear_case`` and ``bootstrap_is_repeatable_by_seed``
       (src/mc/paired.rs); ``sigma_in_ns_as_ps_and_a_model_15_percent_low_fail``
       (src/check/sigma.rs). The chi-square quantiles come from statrs and are tested in
       src/mc/stats.rs (``chi_square_quantiles_of_50_and_200_samples``). reports/monte-carlo-gate.md
       gives both estimates at every point of the --full run.
   * - DR2
     - A check that drops a missed arc swallows planted faults. Under sigma_ns_as_ps every arc
       misses and what is left passes.
     - serious
     - A committed left-out list (signoff/left_out.toml) that the writers apply in every mode, with
       the same rows in signoff/pending. A check never edits an output and fails on any miss that
       is not listed.
     - Covered. signoff/left_out.toml (src/left_out.rs), applied by the library writer in every
       mode, with its rows held to signoff/pending both ways (``the_list_and_pending_must_agree_both_ways``,
       ``apply_takes_out_both_sides_of_the_listed_table_only``, ``garbled_lists_fail``). The gate
       fails on an unlisted miss and on a listed table that passes
       (``a_listed_table_is_read_from_the_check_library_and_must_still_miss``). Fault
       sigma_ns_as_ps: every clkbuf_4 value misses and the gate fails. The list is empty.
   * - DR3
     - The +-3 sigma directional check fails correct arcs (clkbuf_4 A->X rise is 10% off a 2%
       bound) and lets the early/late swap through (on inv_1 at 0.5 ns the two differ by 1.1%).
     - serious
     - An order check at the point where abs(late - early)/max(sigma, 5 ps) is largest in the
       sigma stage's output. The joint re-simulation must match the prediction from each device's
       slope and curvature, and the written late - early must have its sign.
     - ``utsig check order`` (src/check/order.rs), a CI stage, with the arithmetic in
       src/sigma/order.rs. ``four_equal_x28_devices_pass_and_fail_when_swapped`` and the other tests
       there, ``x28_like_devices_pass_at_the_most_asymmetric_point``,
       ``swapped_tables_fail_on_the_sign`` and ``a_missing_or_garbled_sigma_table_fails``
       (src/check/order.rs). Fault early_late_swapped.
   * - DR4
     - special_nfet_01v8 exists only in its bins (W 0.36 to 0.42 um, L 0.15 to 0.18 um). At W 1 um
       ngspice stops with "could not find a valid modelname" and the whole sweep fails.
     - serious
     - The device is swept only at the sizes the cells use, and lines are fitted on the continuous
       models only. The kit reader finds its bins and refuses a size outside them.
     - Covered. ``special_nfet_01v8_bins`` (src/kit/mismatch.rs) asks for W 1 um and gets an error
       that names both bins; ``plan_fails_on_a_special_size_outside_the_bins``
       (src/device/sweep.rs) does the same through the sweep's plan. The CI stage ``utsig
       device`` sweeps all four devices.
   * - DR5
     - The [delvto] read is not the draw. special_nfet_01v8 reads 0 while its Id moves 5%, and
       pfet_01v8_hvt 0.64/0.15 has a nominal delvto of -12.5 mV.
     - serious
     - Draws are read values less the nominal read before any alter. special_nfet_01v8 draws come
       from its model card (vth0, voff, toxe). Perturbations set nominal +- k sigma.
     - Partly. A sample reads [delvto] of the continuous models and vth0, voff and toxe of
       special_nfet_01v8's own card copy after ``mc_source`` and before any alter, less the nominal
       read with the mismatch switch off, in the device sweep and in ``utsig mc``.
       ``seeds_repeat_differ_and_agree_with_a_second_simulation`` (tests/monte_carlo.rs) checks one
       draw against a second simulation and that a seed repeats;
       ``draws_repeat_by_seed_and_nominal_reads_match_the_kit`` (tests/device_draws.rs) repeats a
       seed on all four devices, and ``utsig check device-lut`` holds every nominal read to the kit
       expression (pfet_01v8_hvt 0.64/0.15 reads -12.5 mV). The sensitivity path reads every
       delvto on a freshly loaded deck before any alter, holds each read to the kit's law, steps to
       nominal +- k sigma, and reads the stepped value back after the alter
       (``steps_go_about_the_read_nominal`` and ``an_alter_that_did_not_land_fails_the_point`` in
       src/sigma/path.rs; every sensitivity run of CI checks its landing to 1e-12 V).
   * - DR6
     - One Pelgrom line cannot represent nfet_01v8. Its sigma(delvto) is 55.4, 32.2 and 20.4 mV at
       W 0.42, 0.65 and 1.0 um, and a fitted line is 19% low at one end and 26% high at the other.
     - serious
     - sigma_i comes from the kit's own expression for each device size and is confirmed by device
       Monte Carlo at the cells' sizes. The line is only a summary.
     - Covered. ``nfet_01v8_at_0p42_by_0p15`` (src/kit/mismatch.rs) gives 55.45 mV against the hand
       working in its comment. ``utsig check device-lut`` holds each device's read-back draws,
       pooled over its sizes, to the parsed law within three standard errors, and reports/device.md
       lists the law against the read-back sigma at every size the cells use, with the line's
       errors at the unseen sizes beside the table's. The sensitivity path takes sigma_i from the
       kit's law at each transistor's own size (``device_sigmas`` in src/sigma/path.rs), never
       from the line.
   * - DR7
     - clock_inverter_long can slip past every check. sdfxtp_1 CLK->Q rise moves 8.3% at 0.5 fF
       but 1.1% at 163 fF, and a reference built through the same patched reader agrees with the
       fault.
     - serious
     - Reference decks include build/extracted/CELL.spice as it is, never through the
       characteriser's reader. The Monte Carlo mean is checked against the nominal at the smallest
       load.
     - Partly. The Monte Carlo decks include the extracted file and the characteriser's decks hold
       the reader's copy (``Road`` in src/cell/characterise.rs).
       ``seeds_repeat_differ_and_agree_with_a_second_simulation`` shows both give the same nominal
       crossings. ``utsig check mean`` (src/check/mean.rs, a CI stage) holds the Monte Carlo mean
       at each smallest-load point to the written nominal within 3 standard errors plus 2%
       (``the_bound_just_either_side`` there, with an 8% shift failing). In CI it judges clkbuf_4;
       dfrtp_2's smallest-load points run in --full. Open: the fault
       (spec:fault-clock-inverter-long), which comes with sdfxtp_1.
   * - DR8
     - One C/sqrt(n) cannot fit a chain of clkbuf_4 stages that ends in sdlclkp_4. A fitted C is
       10% low in margin at depth 3 and 16% low at depth 6.
     - serious
     - Each lib_cell gets its own C, and the chain derate is the mu-weighted sum.
     - Open, lands with ``utsig check aocv`` (spec:aocv-table, spec:aocv-depth-3-and-6).
   * - DR9
     - LVF had no CI line (3,143 runs, about 57 min on 2 cores), and seven load copies in one deck
       saved only 7%.
     - serious
     - The ci_sample cells (sdfxtp_1, clkbuf_4, sdlclkp_4) get their own 15-minute line, and the
       copies are dropped.
     - Partly. tests/ci.sh prints each stage's time, and reports/tt-first-cells.md records runs,
       model loads per 1000 runs and cache hits. The LVF line lands with spec:lvf-tables.
   * - DR10
     - Bisection makes the nominal constraints take 14 to 17 min on 2 cores (408 points, 11 to 13
       runs a point, 0.25 to 0.56 s a run).
     - serious
     - A bracketed secant search seeded from the neighbouring point, about 5 runs a point. Where no
       push-out exists the search is on the outcome (SR1).
     - Open, lands with spec:dfrtp_2-constraints and spec:constraint-outcome-search.
   * - DR11
     - The clock_inverter_long rebuild (4 to 14 min on 2 cores) breaks the fault budget.
     - serious
     - The fault's build reruns only sdfxtp_1's delay tables and the writer (about 20 s), and the
       project stays under 3 GB.
     - Open, lands with the fault (spec:fault-clock-inverter-long), whose build time CI prints.
   * - DR12
     - Each added corner multiplies a cost that the cache cannot save in CI (45 to 55 min of
       nominal for three corners).
     - serious
     - Nominal only for ss and ff in CI, about 7 min each, measured again when a corner lands.
     - Open, lands with spec:corner-ss and spec:corner-ff.
   * - DR13
     - A committed report with plots is bulk output (a histogram per Monte Carlo point,
       recommitted on every full run).
     - serious
     - Tables are committed and SVG plots stay in build/.
     - Covered. reports/tt-first-cells.md is tables only, written by ``utsig report``, and no plot
       is made or committed.
   * - SR1
     - A constraint search on clock-to-output push-out accepts a runt GCLK on a clock gate
       (dlclkp_1 GATE hold, see below), and has nothing to search on where the right result is no
       output edge (setup of a falling GATE, dlxtn_1, dfrtp_2 removal).
     - serious
     - Setup and hold of latches and clock gates, and dfrtp_2 removal, are searched on the outcome
       (a wrong stored value, a GCLK glitch, or a GCLK pulse shortened past a stated limit) by
       bisection. The CI minutes are counted again.
     - Open, lands with spec:constraint-outcome-search and spec:dfrtp_2-constraints. Evidence:
       tests/cases/review/dlclkp_1_gate_hold.sp, below.
   * - SR2
     - CI never checks the LVF sigma of four of the seven cells. 11 of the 17 delay arc-edges
       (dfrtp_2, edfxtp_1, dlxtn_1, dlclkp_1) lie outside the ci_sample, and nothing ties the
       shipped sigma to a passing ``utsig run --full``.
     - serious
     - CI checks one fixed off-grid point for every arc of every cell, and a release needs a
       passing ``utsig run --full`` of its commit. At tt this adds about 5 minutes, and CI stays
       under 60 minutes until ss and ff land, when it is counted again.
     - Partly. In CI ``utsig check sigma`` judges every arc of both cells: clkbuf_4 at its three
       points, each dfrtp_2 arc at its inside point, where its sigma points reproduce lib/tt-full/
       and the written values come from there. Every point of both cells runs in ``utsig run
       --full`` (reports/monte-carlo-gate.md). Open: tying a release to a passing --full run of
       its own commit (spec:full-run-digest).
   * - SR3
     - The SDC derate values are undefined (no N, no rule for which cell's C), and the slack check
       reads the same derates back. With C = 0.03, both 1.03/0.97 and 1.09/0.91 pass it.
     - serious
     - Each value is 1 +- N*C, with N = 3 by default and C the largest among the cells it covers,
       checked against a hand calculation from Monte Carlo sigma/mu.
     - Open, lands with ``utsig check sdc`` (spec:sdc-derates).
   * - SR4
     - No check compares the output-transition sigma with a reference, so a writer that swaps or
       doubles the transition tables passes every check.
     - serious
     - ocv_sigma_rise/fall_transition early and late are checked against the output slew of the
       same Monte Carlo runs, paired. A rise/fall swap is judged where the two edges differ most,
       because elsewhere it moves each value by less than the bound.
     - Covered. ``utsig check sigma`` judges ocv_sigma_rise/fall_transition early and late
       against the transition of the same samples. ``transition_tables_swapped_or_one_doubled_fail``
       (src/check/sigma.rs), on rise and fall transition sigmas of 10 and 22 ps; the gate's
       transition of one sample against ``meas`` in a second simulation, rise and fall apart by
       more than 2% (``seeds_repeat_differ_and_agree_with_a_second_simulation``).
   * - RV1
     - ``utsig mc sky130_fd_sc_hd__clkbuf_4 --samples 200`` on 2 workers left one worker idle after
       20 s and ran the nominal job last with a third model load. It took 80 to 95 s against 71 to
       73 s for one plain ngspice .control loop.
     - minor
     - No worker waits while any job is queued: a worker keeps its deck while it has jobs, else
       takes a deck no worker holds, else joins the busiest deck, and a deck change starts a fresh
       worker process (a second model load in one ngspice was seen to take 2 to 5 times as long).
       Holder counts drop when a worker dies, fails or moves. The nominal job goes first and runs on
       the sampled deck with the kit's MC_MM_SWITCH off, so a Monte Carlo point loads the models
       once a worker.
     - Partly. Queue tests in src/spice/pool.rs (``the_nominal_job_goes_first``,
       ``an_idle_worker_takes_a_queued_job_even_when_a_load_is_dear``,
       ``a_failed_or_dead_worker_lowers_its_decks_holder_count``,
       ``another_deck_goes_to_a_fresh_worker``); the nominal with mismatch off equals the tt deck's
       to the bit (``seeds_repeat_differ_and_agree_with_a_second_simulation``); the benchmark
       benches/mc_pool.rs passes CPU over wall (1.96 to 1.97). Open: the wall ratio is 0.62 to
       0.84 against 0.6, because one model load a worker (7 to 10 s on this machine) already
       sets a floor near 0.62 at 200 samples (bench:mc-pool-wall-ratio,
       reports/bench-mc-pool.md).
   * - RV2
     - An extracted netlist cut after 8 lines (no ``.ends``) gave cell_rise of 0.0579 to 3.869 ns
       against 0.0873 to 1.052 ns, with exit 0. A capacitor value garbled to ``1.95O1e-16`` only
       warned, and the run crawled.
     - serious
     - An unclosed subcircuit, an extracted file that no longer matches what ``signoff extract``
       wrote, and any ngspice warning about the deck are errors. Every run has a limit by count.
     - Covered. ``cut_netlists_are_refused_by_the_reader``, ``cut_netlists_are_refused_by_the_stamp``
       and ``cut_netlists_stop_the_characteriser`` (both cuts fail, naming the file, with no ngspice
       run); ``garbled_value_fails_at_load`` (tests/garbled_value.rs) and ``binding_on_tiny_decks``
       (the warning is quoted at load, before any transient; runs past the point and rejected-step
       limits fail). Faults unclosed_subckt_accepted, warning_case and rejected_limit_doubled.
   * - RV3
     - Every run was held to a 5 ps step. A dfrtp_2 transient takes 0.83 s against 0.22 s at 50 ps,
       while the noise of a delay difference grows from 0.015 to 0.1 ps.
     - serious
     - One measured step setting for all runs, the fastest whose noise adds under 1% to
       max(sigma, 5 ps) and whose tables pass signoff's arcs. The step study (``cargo bench
       --bench step_study``, reports/step-study.md) repeats the sensitivity runs at the corners
       of every arc's grid against a 1 ps reference. At 5 ps a screened sigma moves by 1.9% of
       max(sigma, 5 ps) (dfrtp_2 CLK->Q rise_transition at the smallest corner), at 2 ps by
       0.7%, and from 10 ps up runs fail (SV5). The setting was 2 ps at reltol 1e-4, with noise
       widths of 0.0039 ps (delay) and 0.0056 ps (transition), until RV11.
     - Settings read from utsig.toml's [transient] table only, one for each purpose (RV11)
       (``transient_settings_at_and_past_their_bounds`` in src/config.rs);
       ``another_transient_setting_of_any_purpose_misses_the_cache`` (src/cell/characterise.rs).
       signoff's arcs on the library CI writes at those settings.
   * - RV4
     - No pin has max_transition, so OpenSTA reports no slew violation for a 3 ns input
       transition where the kit's library does.
     - serious
     - max_transition on every pin and default_max_transition from our own tables, consistent with
       max_capacitance. Note that dfrtp_2 Q rise_transition at max_capacitance is 1.704 ns against
       a last slew index of 1.5 ns.
     - Covered. tests/max_slew.rs on the committed sample: a 3 ns edge on D of a two-flop path is a
       max-slew violation, 1.0 and 1.5 ns are not, and Q at the written max_capacitance keeps
       within max_transition. dfrtp_2 Q's max_capacitance is now 0.2833 pF. Fault
       max_capacitance_not_lowered.
   * - RV5
     - clkbuf_4 A->X rise with its dominant nfet's sigma_i at 44.9 mV instead of 55 mV: the
       written late is 18% low, yet a paired estimate drawn from sigma_i agrees with it to 0.5%.
     - serious
     - The surrogate's own draws come from a draw-only Monte Carlo of every transistor size
       (decks/draw_pool.sp, 10^4 draws a size), never from sigma_i, and each transistor's sigma_i
       is held to its size's pooled draws (three combined standard errors, RV21).
     - Covered. Fault sigma_i_low (X5 of clkbuf_4 stepped by 0.81 of its sigma): the draw check
       and the gate on cell_rise both fail. ``the_draw_check_just_either_side_and_a_sigma_19_percent_low``
       (src/check/sigma.rs), ``paired_does_not_follow_a_wrong_surrogate`` (src/mc/paired.rs),
       ``draws_are_reads_less_the_nominal_in_job_then_copy_order`` and
       ``threshold_weights_of_both_kinds`` (src/mc/draws.rs).
   * - RV6
     - X28 (+6.46, -5.80 ps at one sigma) and three devices at half its slope: the written
       late - early is 1.68 times the joint-move re-simulation (four equal devices: 2.0), so
       "within half" fails correct flop arcs.
     - serious
     - The joint move is predicted from each device's slope and curvature, the re-simulation is
       held to that prediction two-sided (0.25 |P| plus three noise widths), and the written
       late - early must have the prediction's sign. A device's share is late_i/sigma_late.
     - ``x28_and_three_at_half_its_slope_pass_at_1_68_times``,
       ``four_equal_x28_devices_pass_and_fail_when_swapped`` and
       ``resimulation_either_side_of_the_bound`` (src/sigma/order.rs). On real arcs the bound is
       missed where devices interact (SV2).
   * - RV7
     - The LVF and Monte Carlo CI lines hold only at a 50 ps step, while the noise rule picks a
       step near 5 ps; the cost was counted per slew and edge pair, seven times too low.
     - serious
     - The noise rule against max(sigma, 5 ps), a screen of devices under three noise widths
       printed per arc with the variance it keeps, CI minutes counted again at the chosen step,
       cost per (slew, load) point.
     - ``the_screen_just_either_side_of_a_step`` (src/sigma/rss.rs); the sigma stage prints the
       screen and the least kept variance per arc and table; reports/sigma.md gives runs and CPU
       seconds per arc-point. CI at 221cc70 on 2 cores, at 2 ps: ``utsig run`` 1453 s (nominal
       tables 644 s, clkbuf_4's full sigma 452 s, dfrtp_2's sigma by points 354 s), ``utsig check
       order`` 22 s, ``signoff run`` with its seven faults 415 s, 2334 s in all.
   * - RV8
     - dfrtp_2 in CI has sigma at 4 of 49 grid points, but LVF must sit on the nominal grid, so
       45 entries would have no run behind them.
     - serious
     - A cell done by points gets no LVF in CI's library (its comment says so); the --full
       library is committed as lib/tt-full/ and CI reproduces its entries at the computed points
       to the written digits, and its nominal tables value by value.
     - ``utsig check full-points`` (src/check/full_points.rs), a CI stage, with
       ``an_entry_one_digit_off_fails_in_either_side`` and the other tests there;
       ``lvf_tables_need_every_point_of_a_full_run`` (src/sigma/path.rs). The Monte Carlo gate
       reads such a cell's written values from lib/tt-full/ in CI (``libraries_of`` in
       src/check/sigma.rs), at the off-grid point in whose grid cell the run reproduces one corner
       (``the_fixed_point_of_an_off_grid_point`` in src/sigma/path.rs).
   * - RV9
     - Under early_late_swapped the order check's point, chosen from the written file, moves to
       the least asymmetric point, where noise can decide the sign.
     - minor
     - The point is chosen from the sigma stage's output by |late - early|/max(sigma, 5 ps),
       leaving out predictions under three noise widths; none left is a failure.
     - ``the_most_asymmetric_point_in_both_orders``, ``points_under_three_noise_widths_are_left_out``
       and ``plan_picks_its_point_and_fails_when_none_is_left`` (src/sigma/order.rs).
   * - RV10
     - The worker measures the crossings and the cache keeps them under a key with no stamp of the
       program, so a build whose crossing search changed is served the old build's crossings. CI
       hides it by emptying the cache.
     - serious
     - What decides a result on the worker's side goes into the key.
     - Covered. ``another_worker_stamp_misses`` (src/cache.rs): build.rs hashes the worker's
       sources into the key, and a key with another stamp misses in a real cache.

   * - RV11
     - Utsig's runs failed from a 10 ps step up ("Timestep too small" on va#branch at clkbuf_4,
       slew 0.01 ns, 0.0005 pF, stop 4.28667 ns), so every run was held to 2 ps, while plain
       ngspice decks of all seven cells complete at 2, 5 and 20 ps.
     - serious
     - The cause was the sync callback registered through ngSpice_Init_Sync, which sends
       ngspice's step control down another path. It is no longer registered. Rejected steps are
       read from ``rusage accept rejected`` before and after each transient and judged against
       their limit once the run ends, and ngspice's accepted points must equal the points it sent.
       Each purpose has its own setting in utsig.toml ([transient.nominal], .sensitivity,
       .monte_carlo), chosen by the step study: 10 ps at reltol 1e-5 for all three. Nominal tables
       and Monte Carlo share one rule, nominal values within max(0.5%, 0.25 ps) of a 1 ps run at
       the corners of every arc's grid and the 200-sample sigma within 1% of max(sigma, 5 ps).
       5, 10 and 20 ps at reltol 1e-4 miss its nominal half (10 ps passes the sigma half alone);
       10 ps at reltol 1e-5 passes with 0.18 ps to spare, moves no sample sigma by more than
       0.16% and no step's sigma by more than 0.42%, at 0.23 to 0.40 of a 2 ps run's CPU. The
       noise widths at that setting are 0.0040 ps (delay) and 0.0081 ps (transition). The
       sensitivity stage runs the written table's own job at
       the nominal setting beside its centre run at the sensitivity setting.
     - ``clkbuf_4_corner_runs_at_10_and_20_ps`` and
       ``dfrtp_2_setup_probe_at_2_ps_in_the_harness_and_a_plain_deck`` (tests/step_failures.rs);
       ``timepoints_from_rusage`` (src/spice/session.rs); tests/binding.rs (limits exactly at and
       one past their counts); the rules' tests in src/sigma/study.rs; reports/step-study.md.
   * - RV13
     - At 2 ps the six cells other than clkbuf_4 count 2,000 CPU-s of nominal tables, 7,600 of
       constraints by bisection, 1,500 of min_pulse_width and 50,000 of sensitivity at every grid
       point: the second revision's CI comes to about 2.5 hours on 2 cores.
     - serious
     - CI counted again stage by stage at measured costs, with the five cells still to come
       counted from their CPU per run. Runs are shorter: 0.5 ns (not 2 ns) after a ramp plus
       20 ns/pF of load before the next edge, 0.3 ns after an edge that moves no output, and
       stepped and sampled runs end half the last edge's delay past the nominal's last crossing,
       plus 0.1 ns. clkbuf_4's nominal tables moved by at most 0.004 ps and its sigma by at most
       0.14% of max(sigma, 5 ps); dfrtp_2's by at most 0.1 ps except as RC1 says.
     - reports/ci-budget.md; ``a_run_trimmed_after_its_last_crossing`` (src/cell/stimulus.rs);
       reports/run-cost.md (where a run's CPU goes, ``cargo bench --bench run_cost``).
   * - RV16
     - kit/header.rs took SigmaType, TableKind, TimingType and Table2 from cell/, and
       spice/measure.rs took Edge from cell/arc.rs; run.rs's write-by-rename tied nine files into
       one circle.
     - minor
     - Done by TR8: Liberty's names and Table2 are in src/liberty/, below the kit's header reader
       and the writer, and write_atomically is in src/files.rs.
     - ``lower_floors_name_no_upper_module`` (tests/layers.rs).
   * - RV18
     - A table left out after a miss has no written value, so its gate can no longer run and it is
       never judged again.
     - serious
     - The writer puts the listed tables in a check-only library beside the shipped one
       (build/lib/tt-check/, never shipped) and the gate judges them there; it fails on a listed
       table that passes and on one that no gate point judges.
     - ``a_listed_table_is_written_to_the_check_library_alone`` (src/run.rs: the shipped library
       without the table, the check-only library with it, an empty list removing a stale one, and
       a wrong row writing neither) and
       ``a_listed_table_is_read_from_the_check_library_and_must_still_miss`` (src/check/sigma.rs).
       The list is empty, so no run has written a check-only library yet. A listed table of a cell
       run by points would be read from lib/tt-full-check/, which only a --full run writes.
   * - RV19
     - The Monte Carlo gate's CI line left out the paired estimate's slopes (2N+1 runs at 2 ps at
       each gate point, about 1,020 CPU-s for eight points), and the AOCV chain fit and check had
       no line: CI came to at least 64 minutes.
     - serious
     - The gate point takes its slopes from the arc's fixed grid point (MG4). reports/ci-budget.md
       holds the stage table on 2 cores with a line for the chain and the timed path, and names
       the cut of the plan that the count takes.
     - reports/ci-budget.md, from the stage times a clean-clone CI run prints.
   * - RV20
     - A landing that moves sigma only away from CI's fixed points (a side-state rule near
       dfrtp_2 clear's state boundary, a screen threshold that matters only at 1.5 ns) leaves
       lib/tt-full stale while CI stays green.
     - serious
     - ``utsig run --full`` writes lib/tt-full/full-run.md beside its library, with the commit and
       the SHA-256 of every input that decides the library (stage sources, deck templates,
       utsig.toml, signoff/left_out.toml, extracted netlists, the kit's model files, Liberty and
       LEF, the loaded libngspice and its version). ``utsig check full-digest`` in CI computes the
       digest again. It fails when the digest differs and signoff/pending holds no ``release:``
       row naming the report's commit, when such a row stands while the digest matches, and on a
       missing or garbled report.
     - Covered. ``a_changed_input_and_no_row_fail``,
       ``a_changed_input_passes_under_a_row_naming_the_commit``,
       ``a_row_while_the_digest_matches_fails``, ``a_row_naming_another_commit_or_none_fails``,
       ``two_release_rows_fail``, ``a_missing_report_fails_even_under_a_row`` and
       ``a_garbled_report_fails_even_under_a_row`` (src/check/full_digest.rs);
       ``one_byte_of_one_input_changes_the_digest_and_is_named``,
       ``a_missing_extracted_netlist_is_named`` and ``every_source_file_is_classified``
       (src/digest.rs); ``a_release_row_names_a_commit`` (tests/pending.rs); the CI stage ``utsig
       check full-digest`` on lib/tt-full/full-run.md from the --full run at 3cbed86.
   * - RV20a
     - Reproduce to the written digits assumes the --full machine and CI run the same ngspice
       build.
     - minor
     - The digest holds the SHA-256 of the libngspice file the process loaded (read from
       /proc/self/maps) and the version it reports, so another build on CI shows as a changed
       ``ngspice:library`` row and needs a --full run on that build or a ``release:`` row.
     - ``the_loaded_libngspice_is_named`` (tests/ngspice_build.rs),
       ``the_loaded_library_is_read_from_the_maps`` and
       ``one_byte_of_one_input_changes_the_digest_and_is_named`` (src/digest.rs).
   * - RV21
     - The draw check held pooled draws (0.7% standard error) to special_nfet_01v8's sigma_i, itself
       a 200-sample figure (about 5%), so a correct device would fail two times in three.
     - minor
     - Three combined standard errors: the pooled sigma's and, for special_nfet_01v8, the device
       table's own, from its 95% interval.
     - ``the_draw_check_just_either_side_and_a_sigma_19_percent_low`` (src/check/sigma.rs) and
       ``judge_draws`` there; the draw table of reports/monte-carlo-gate.md.
   * - RF4
     - ``jobs = 100000000000`` aborted on a 12 TB allocation (exit 134).
     - minor
     - ``jobs`` and ``--jobs`` are bounded by 4 times the cores, with a clear error.
     - Covered. ``jobs_bound_is_four_a_core``, ``a_hundred_billion_jobs_fails`` and
       ``jobs_flag_at_and_past_the_bound``.
   * - RF5
     - The pending-list guard matched four exact keys and trusted any reason that began "not built
       yet", so rows such as ``spec:sigma-vs-mc ...`` and ``utsig:rebuilt:... differ by 3%`` passed.
     - serious
     - Accuracy checks are matched by key prefix from one list (src/check/accuracy.rs), every
       unknown key fails, and a "not built yet" row stands only while its ``utsig`` command does not
       exist and says nothing of a measured miss.
     - Covered. tests/pending.rs (``rows_that_walked_round_the_old_guard_fail`` and the others).
   * - RF6
     - Failures became values: a table still over the between-points target after the last round
       was written, ``charge.abs()`` turned a charge on the wrong edge into a capacitance, a one-axis
       kit table panicked, and a failed cache write on the pool's fallback path was dropped.
     - serious
     - Each is an error naming cell, arc, table and point, or pin and edge; every failed cache
       write warns and is counted.
     - Covered. ``a_table_just_past_the_target_after_the_last_round_fails`` (and just under),
       ``pin_capacitance_takes_the_sign_of_each_edge``, ``a_one_axis_kit_table_is_an_error_not_a_panic``,
       ``a_failed_cache_write_warns_and_keeps_the_outcome``.
   * - RF7
     - A run served from the cache differed from the run that filled it by up to 938 ULP in the
       char JSON.
     - minor
     - serde_json's float_roundtrip, so every number is read back exactly.
     - Covered. ``outcome_comes_back_from_the_cache_bit_for_bit`` and
       ``pretty_json_round_trips_bit_for_bit``.
   * - RF8
     - An unknown cell was reported as "``signoff extract`` failed".
     - minor
     - Cells with no description are named, with the described cells, before anything runs.
     - Covered. ``a_configuration_with_undescribed_cells_fails_before_anything_runs`` and
       ``an_undescribed_cell_fails_before_anything_runs``.
   * - RF10
     - With the seed left out of the pool's cache key, CI passed and a second 200-sample Monte Carlo
       was served one sample for all (sigma 0.000 ps).
     - serious
     - The pool's key is tested field by field, and a Monte Carlo runs twice through a real cache.
     - Covered. ``jobs_that_differ_in_one_thing_give_different_keys`` and
       ``samples_come_back_from_the_cache_whole_and_distinct``. Fault seed_left_out_of_key.
   * - RF11
     - A planted bug that kept the first side state of dfrtp_2's clear arc moved fall_transition by up
       to 5.18%, and only the comparison with the committed library caught it.
     - serious
     - The characteriser keeps each side state's own table, and ``utsig check side-states`` (a CI
       stage) finds every written value to be the slowest state's.
     - Covered. The tests of src/check/side_states.rs and the fault first_side_state.
   * - RF13
     - The library comment named its tool and command but not the commit.
     - minor
     - The comment names the last commit of the sources (src, decks, Cargo files, utsig.toml).
     - Covered. ``the_comment_names_the_last_commit_of_the_sources``.
   * - RF16
     - Chi-square quantiles came from an own incomplete gamma.
     - minor
     - statrs gives them. It agrees with 60-digit values to 8.7e-15 and the old code to 3.5e-14.
     - Covered. ``chi_square_quantiles_of_50_and_200_samples``.
   * - RF14
     - The README did not say how to read our library beside the kit's, whose cells have the same
       names, nor that power is not characterised.
     - minor
     - README, "Reading the library in a flow".
     - Covered by the text. The OpenSTA binding order and Warning 1111 were seen on a two-flop
       netlist; Yosys abc with both libraries did not abort on three small designs here.
   * - RF17
     - Module comments pointed at sections and findings of the plan.
     - minor
     - Comments say what the code does; this table ties findings to tests.
     - Covered by the change (no test).
   * - RF18
     - Found while mending RV2: a worker that reloaded libngspice after a failed job could crash,
       because the library was unloaded while ngspice's background thread was still in its last
       instructions.
     - serious
     - A run waits until the background thread has gone before it returns.
     - Covered. ``binding_on_tiny_decks`` unloads five times straight after a run (it crashed 6 of 6
       tries without the wait) and ``failed_measurements_reload_without_a_crash``.

Findings of the device layer
----------------------------

These rows come from building the device layer (issue 3) and its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DV1
     - The hand formula sigma(Id) = gm x sigma_Vt is 1.252 of the Monte Carlo for nfet_01v8 at
       0.42/0.15 and 1.8 V, and 1.529 for special_nfet_01v8 at 0.36/0.15 (with its toxe term), past
       the 1 +- 0.25 the check stated. A threshold shift also moves the mobility degradation, so
       the slope of Id in the threshold draw is 1.33 gm (nfet_01v8) and 1.36 gm
       (special_nfet_01v8), and Id moves as toxe^-1.67, not 1/toxe.
     - ordinary
     - None to the bound. Both stand in signoff/pending as ``miss:device-hand:...``. The table
       carries the threshold equivalent sigma(Id)/|dId/dVth| beside sigma_Vt,eff, and the
       sensitivity path must take the equivalent for special_nfet_01v8, since sigma_Vt,eff would
       overstate it by the same 1.36.
     - ``hand_calculation_and_its_listed_misses`` (src/check/device_lut.rs) and the CI stage ``utsig
       check device-lut``, which fails on an unlisted miss and on a listed row that passes.
   * - DV2
     - sigma(Id)/Id interpolated between grid sizes missed the Monte Carlo at nfet_01v8 0.53/0.22 by
       13.8% at 0.6 V and 11.3% at 0.9 V. Near threshold gm/Id follows the roll-off of the
       threshold with L, which a bilinear form in 1/W and 1/L does not.
     - ordinary
     - sigma(Id)/Id is given at grid sizes only; the lookup refuses other sizes. sigma_Vt,eff and
       the threshold equivalent, which follow the Pelgrom scaling, are interpolated and judged.
     - ``last_interval_of_both_axes`` (src/device/lut.rs) and ``unseen_sizes_just_inside_and_past_the_bound``
       (src/check/device_lut.rs).
   * - DV3
     - The bin ngspice takes depends on ``ngbehavior=hsa``. special_nfet_01v8 at W 0.39 um takes
       model.0 with it and model.1 without it, and W 0.42 um finds no bin with it.
     - ordinary
     - Every run folder has the project's .spiceinit, and ``MismatchKit::bin`` follows the rule
       seen under hsa (lower edge in, upper edge out). A read of a card copy names its bin, so a
       wrong bin fails the read.
     - ``special_nfet_01v8_bins`` (src/kit/mismatch.rs) and tests/device_draws.rs.
   * - DV4
     - nfet_01v8, pfet_01v8 and pfet_01v8_hvt have no bin below W 0.42 um, so a grid from W 0.36 um
       stops ngspice with "could not find a valid modelname".
     - minor
     - The grid starts at W 0.42 um, the smallest width of their bins and of the cells' devices.
     - ``continuous_bins_of_the_kit`` (src/kit/mismatch.rs).
   * - DV5
     - A DC sweep failed every job, because the binding took a sweep with no time steps for a run
       whose rejected steps went uncounted.
     - serious
     - The step count is checked on transients only; a DC sweep is limited by its points.
     - ``binding_on_tiny_decks`` (tests/binding.rs) runs a DC sweep, checks its currents by hand
       and its point limit.
   * - DV6
     - The paired estimate at the least sample count it takes (draws + 3) can fail in its
       bootstrap, when a resample holds too few distinct samples for the fit.
     - minor
     - None needed at 200 samples; the failure is a clear error, never a value.
     - ``least_samples_for_the_draws`` (src/device/stats.rs).
   * - DV7
     - The sweep's reader of the workers' answers dropped a sample when an answer was missing,
       crashed on a reply with no vectors, and took a current with points missing.
     - serious
     - It fails unless there is one answer a job, one current a size and one point of each current
       a point of the sweep, naming what is short.
     - ``collect_fails_on_fewer_answers_than_jobs``, ``collect_fails_without_vectors_in_a_reply``
       and ``collect_fails_on_a_current_with_points_missing`` (src/device/sweep.rs), written before
       the fix and failing on the code they found.

Findings of the sensitivity path
--------------------------------

These rows come from building the sensitivity path and LVF (issue 8) and its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - SV1
     - Under the fault first_side_state the written clear table holds the first side state, so a
       sigma stage that picked the slowest state on its own found a nominal that the written table
       does not hold and stopped ``utsig run`` in the fault's copy, before the side-state check
       could catch the fault.
     - ordinary
     - The sigma stage runs the state whose value the written nominal table holds at each point,
       and holds its nominal run to that value (1e-9 of it). Whether that state is the slowest is
       ``utsig check side-states``'s to judge.
     - ``the_state_the_written_table_holds_in_either_order`` (src/sigma/path.rs); fault
       first_side_state.
   * - SV2
     - The order check's re-simulation misses its bound on three correct arcs at 2 ps: clkbuf_4
       A->X cell_fall at slew 1.5 ns and 0.5 fF (S = 0.223 ps against P = 0.610 ps, bound
       0.169 ps), clkbuf_4 fall_transition at 1.075 ns and 51 fF (0.336 against 0.167 ps) and
       dfrtp_2 clear cell_fall at 0.053 ns and 12.7 fF (0.538 against 0.350 ps). The prediction
       adds each device's own quadratic and leaves out the devices' interaction, which is largest
       where two devices set one stage's switching point (the first inverter of clkbuf_4 under a
       slow input). The sign of the written late - early agrees with P at all ten arcs and tables.
     - ordinary
     - None to the bound, which was stated before the runs. The three stand in signoff/pending as
       ``miss:order-bound:CELL/ARC/TIMING_TYPE/TABLE`` with their figures; the check fails on an
       unlisted miss, on a listed row that passes, and on any sign miss, listed or not.
     - ``a_listed_bound_miss_passes_but_never_a_sign_miss`` (src/check/order.rs) and the CI stage
       ``utsig check order``. Since CI runs dfrtp_2 at one grid point per arc (MG4), its clear
       cell_fall misses there (0.0531 ns, 4.3 fF: 0.482 against 0.313 ps), as the pending row
       says. At 10 ps and reltol 1e-5 (RV11) the check's most asymmetric point of clkbuf_4's
       rise_transition is slew 1.075 ns, 16 fF, where it misses as well (-0.132 against -0.298 ps,
       bound 0.109 ps); it is the fourth listed row, and the other three keep their sign and miss
       by about as much as before.
   * - SV3
     - OpenSTA 3.1.0 crashes (exit 139) when ``sta_pocv_mode`` is changed after a report, and
       ``report_dcalc`` prints one number under both "sigma(early)" and "sigma(late)", the early
       table's with -min and the late one's with -max.
     - minor
     - The script sets the mode before any timing, and the test runs sta once per mode and reads
       report_dcalc with -min and -max.
     - tests/lvf_sta.rs (``opensta_carries_the_written_sigma_along_the_path`` and
       ``opensta_reads_the_committed_libraries_with_pocv``).
   * - SV4
     - A benchmark that opens a Context in its own process starts its workers from the bench
       executable, which has no ``worker`` command.
     - minor
     - Each bench sets the pool's executable to the utsig binary that cargo built beside it.
     - benches/step_study.rs and benches/sigma_vs_mc.rs.
   * - SV5
     - From a 10 ps largest step up (reltol 1e-4), runs stop at their last time point with
       "Timestep too small; time = <stop time>, timestep = 1.9e-27" on the input source's branch
       (clkbuf_4 A->X at slew 0.01 ns, 0.5 fF; dfrtp_2 clear at the smallest slew). Rounding the
       stop time up to a whole number of steps was tried on a copy at 20 ps and the runs still
       failed the same way.
     - serious
     - None in the decks. A failed run is never replaced, so such a setting was out of the step
       study's choice and 2 ps was chosen. The cause was the harness's sync callback (RV11), and
       no setting up to 20 ps fails since.
     - reports/step-study.md counts the failed runs of each setting.
   * - SV6
     - The written library holds each index value to 10 significant digits, so a grid point of the
       characterised grid (0.0009847649999999999) is not found in the written index by equality.
     - minor
     - Every reader of a written table finds a point by its written digits and fails on none or two.
     - ``a_point_is_found_by_its_written_digits`` (src/table.rs).
   * - SV7
     - The worker stamp of the cache key hashes src/main.rs, which holds the worker's entry, so a
       change of any command line option makes every cached result miss.
     - minor
     - None yet; it costs time and never a wrong result.
     - Named here.

Findings of the Monte Carlo gate
--------------------------------

These rows come from building the Monte Carlo gate (issue 9) and its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - MG1
     - In CI, ``utsig check mean`` judges clkbuf_4 alone. dfrtp_2's one gate point per arc lies
       inside its tables, in the grid cell of the sigma stage's fixed grid point, so CI runs no
       smallest-load point of a flip-flop.
     - minor
     - None in CI. Two more dfrtp_2 points cost about 780 CPU-s (6.5 minutes on 2 cores) at 2 ps,
       which CI at this step does not hold. The check names the cell as not judged in that run,
       and ``utsig run --full`` judges every smallest-load point.
     - ``only_the_smallest_load_is_judged_and_a_missing_table_fails`` (src/check/mean.rs);
       reports/monte-carlo-gate.md, whose --full run holds dfrtp_2's means within 0.4% of the written
       nominal.
   * - MG2
     - The 0.5 ps floor of the bound decides every transition sigma under 5 ps. clkbuf_4's
       rise_transition early at the smallest load is written 0.801 ps against a paired 0.945 ps
       15% low, and passes.
     - minor
     - None: the bound is the specification's. The report prints each error in % of the estimate
       beside the bound, so such a case stays in view.
     - The error histograms of reports/monte-carlo-gate.md.

   * - MG3
     - Every reference deck named the extracted netlist by its absolute path, so in signoff's
       copies of the project every gate run missed the cache. In a CI run on 2 cores the
       first_side_state fault's build ran 1100 gate runs again (6.7 minutes), and CI passed 60
       minutes.
     - serious
     - A reference deck names the netlist from the workers' run folders (``../../extracted/``), so
       a copy has the same decks and keys. The netlist's SHA-256 stays in the deck.
     - ``a_path_as_seen_from_a_run_folder`` (src/cell/characterise.rs); tests/monte_carlo.rs loads
       such a deck; the fault builds' times in CI's signoff log.

   * - MG4
     - CI on a clean clone at 844d3ff took 3782 s on 2 cores, past the 60 minutes: ``utsig run``
       2392 s (the gate's runs 840 s of it) and ``signoff run`` 858 s.
     - serious
     - The plan's CI design for cells run by points: dfrtp_2's sigma runs at one fixed grid point
       per arc (2N+1 runs), the corner of the gate point's grid cell at its lower slew and load,
       and the gate's surrogate takes its steps from that corner, which leaves the paired
       estimate consistent and only widens its interval. At that corner every dfrtp_2 table is
       judgeable by the order check; at the corner of the upper load clear's fall_transition was
       not.
     - ``the_fixed_point_of_an_off_grid_point`` (src/sigma/path.rs),
       ``fixed_steps_come_from_the_one_grid_point_of_the_same_transistors`` (src/mc/gate.rs);
       the stage times CI prints.

Findings of the run-cost work
-----------------------------

These rows come from making the runs cheaper (the harness's step failures, a setting for each
purpose, shorter runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - RC1
     - The clear arc's sequence let RESET_B fall a fixed 3 ns after the clock edge that loads Q.
       At 0.322 pF Q had not reached the rail by then, so dfrtp_2's clear cell_fall there was
       97.2 ps (12%) fast at slew 0.01 ns, and 13.5% off the kit's table.
     - serious
     - The side state's edges and the clear edge wait for Q to settle at its load (the quick
       edge's ramp, 0.5 ns and 20 ns/pF). The same table at smaller loads moved by at most 0.1 ps.
     - ``clear_waits_for_q_to_settle_at_its_load`` (src/cell/stimulus.rs); signoff's reference
       check on the library CI writes.
   * - RC2
     - dfrtp_2's setup probe with D rising 125 ps ahead of CLK, both at 1.5 ns, fails at a 2 ps
       step with "Timestep too small" on vreset_b#branch at the end of D's ramp. It fails the same
       way in a plain ngspice deck, so the harness is not the cause.
     - minor
     - None in the harness. The case stays as a listed miss until the constraint search, whose
       retry rule moves such a probe by a stated offset, is built.
     - ``dfrtp_2_setup_probe_at_2_ps_in_the_harness_and_a_plain_deck`` (tests/step_failures.rs)
       and the row ``miss:step-probe:sky130_fd_sc_hd__dfrtp_2`` in signoff/pending.
   * - RC3
     - benches/sigma_vs_mc.rs priced a clkbuf_4 sensitivity run at 0.46 CPU-s against 0.28 for a
       Monte Carlo sample. The excess was a second deck load (7 to 13 CPU-s) spread over the 21
       sensitivity runs. Measured alone at 2 ps, before the runs were shortened, a sensitivity run
       cost 0.26 to 0.28 CPU-s against 0.30 for a sample (reports/run-cost.md), and after it 0.130
       against 0.146 (reports/bench-sigma-vs-mc.md). The bench also failed at HEAD, because its run folders sat one level deeper than
       the reference decks' ``.include`` is written for.
     - minor
     - The bench takes every deck load out of its per-run figures and runs at the run folders'
       depth.
     - reports/run-cost.md (``cargo bench --bench run_cost``) and reports/bench-sigma-vs-mc.md.

Findings of the third review
----------------------------

A review of the sensitivity path tried the commands and the written libraries as a new user would,
outside the project. The shipped LVF held up in OpenSTA 3.1.0: late sigma on launch clock and data
and early sigma on the capture clock for setup (the reverse for hold), and the clock
reconvergence credit of a shared buffer at 3 sqrt(late^2 + early^2). These rows are what failed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - TR1
     - The README told integrators to read our library alone or before the kit's. With both whole
       libraries read, OpenSTA 3.1.0 prints Warning 1111 twelve times, links each instance to the
       library read first and times it with the cell of the library read last, pin capacitances
       included. Ours first gives the kit's delays with every sigma 0 and no check on D; the kit's
       first gives our delays and sigma with the kit's setup and hold on D. report_dcalc names the
       first library either way. The RESET_B->Q clear arc is left out unless
       sta_preset_clear_arcs_enabled is 1.
     - serious
     - The README says to read our library alone, or with a copy of the kit's library without our
       cells (one sed command, given), never with the whole kit library, and what each order of
       the two whole libraries gives. It says the clear arc needs
       ``set sta_preset_clear_arcs_enabled 1``.
     - tests/library_order_sta.rs (five tests on tests/cases/sta/library_order.tcl). Each figure
       OpenSTA prints is matched to the library whose table gives it; the recipe test wants the
       README's sed command.
   * - TR2
     - ``utsig sigma nokit_cell`` said "cannot read build/char/tt/nokit_cell.json (run ``utsig char
       nokit_cell``)", and with that file present it went on to run.
     - minor
     - ``Config::check_cell`` refuses a cell that ``cells`` does not list, naming the configured
       ones. ``utsig sigma``, ``char`` and ``mc`` call it through ``Context::open_for_cell`` before
       the kit, the build folder or a worker is touched, and ``char_cell``, ``sigma_cell`` and
       ``monte_carlo`` call it again for library callers. No other command takes a cell.
     - ``an_unconfigured_cell_is_refused_by_every_command`` (src/run.rs),
       ``only_a_configured_cell_passes_the_cell_check`` (src/config.rs) and
       tests/unconfigured_cell.rs (the binary, with a char file present, for nokit_cell and
       sky130_fd_sc_hd__inv_1).
   * - TR3
     - build/device/lut.json with nfet_01v8's 200 grid rows removed, or one value changed, kept its
       job stamp and was taken as current; the file cut in half was built again without a word,
       and ``utsig check device-lut`` passed an edited table.
     - serious
     - lut.json.sha256 beside the table holds the SHA-256 of the bytes written (the old stamp is
       removed first and both files are written by rename). ``utsig device`` and ``utsig run``
       build the table again when it is missing, has no stamp or a garbled one, differs from its
       stamp, cannot be parsed, or was made by other jobs, and print the reason on stderr in one
       line. Every reader refuses a table that differs from its stamp.
     - ``removed_rows_are_not_current``, ``a_table_cut_in_half_is_not_current``,
       ``one_changed_value_is_not_current``, ``missing_or_garbled_stamp_is_not_current``,
       ``missing_and_unparsable_tables``, ``other_jobs_are_not_current``,
       ``an_untouched_table_is_current`` and ``read_names_the_file_and_the_reason``
       (src/device/table.rs); ``missing_or_garbled_input_fails`` (src/check/device_lut.rs). A
       stamp that is rewritten with the table is not caught; the stamp says the bytes are those
       written, not who wrote them.
   * - TR4
     - ``utsig mc CELL --samples 0`` or ``1`` ran the nominal job, wrote a 0- or 1-sample JSON under
       build/mc, then failed in the statistics and printed "seeds 20261219..20261218".
       ``--samples 1000000`` built every job (about 5 kB each) before the first ran and aborted
       at 3.9 GB.
     - minor
     - ``--samples`` must lie in 2 to 100000, checked before the context opens, so nothing is built,
       started or written for a refused count. The statistics are computed before the file is
       written. ``Pool::stream`` draws jobs as answers come back, at most the workers' count plus
       4 ahead, and ``utsig mc`` streams its samples. The seeds text never reads backwards.
     - ``a_refused_count_leaves_no_file`` (tests/mc_count.rs); ``sample_counts_at_and_past_each_end``
       and ``seeds_read_forwards_for_every_count`` (src/mc/sample.rs);
       ``a_stream_draws_jobs_only_as_answers_come_back`` (src/spice/pool.rs);
       reports/bench-pool-memory.md (``cargo bench --bench pool_memory``, streamed peak RSS 0.15 of
       the built list's at 20000 samples). The 200-sample JSON is the same before and after.
       The device sweep's ``[device] samples`` has no upper bound and its jobs are still built as a
       list.
   * - TR5
     - ``noise_ps = inf`` said "is inf; it must be at or above 0". A Liberty file cut after its first
       cell said the library "has no cell", a cut JSON file of ours was "not a characterised
       cell", and a netlist ``w=inf`` was taken. ``utsig mc --slew`` and ``--load`` took any value,
       and ``[device] samples`` had no upper bound.
     - minor
     - A NaN or infinite number in utsig.toml is named as not finite ahead of its range. The
       Liberty reader names the group left open, the line that opened it and the last cell read.
       Non-finite header and netlist numbers are refused by name. ``files::parse_json`` names a
       cut JSON file as cut short. ``--slew`` and ``--load`` must be finite and inside the arc's
       own index, and ``[device] samples`` lies in 2 to 5000.
     - ``non_finite_numbers_are_named_as_such``, ``sigma_numbers_just_inside_and_past_their_limits``
       and ``device_table`` (src/config.rs);
       ``a_library_cut_after_its_first_cell_fails_naming_the_open_group`` (src/kit/header.rs, on
       tests/cases/kit/cut_after_first_cell.lib, the kit's library cut at test time and our own
       cut between cells); ``garbled_and_missing_fail`` (src/cell/netlist.rs);
       ``a_cut_json_file_is_named_cut_short`` and ``readers_of_our_json_files_name_a_cut_file``
       (src/run.rs); ``slew_and_load_inside_the_index_only`` (src/mc/sample.rs).
   * - TR6
     - With only clkbuf_4 configured, ``utsig check order`` failed because signoff/pending lists a
       dfrtp_2 miss of the bound. ``utsig check sigma`` failed the same way on a left-out row of a
       cell outside the run.
     - minor
     - A listed row of a cell the configuration leaves out is printed as not judged in that run
       and neither fails nor passes. It is taken only when its cell is a macro of the kit's LEF
       and Utsig's description has its arc and table. A garbled row, a row listed twice, an
       unknown cell or a missing arc or table fails, and a configured cell's rows keep their
       rules. Both checks share the rule (src/check/listed.rs).
     - ``rows_of_cells_out_of_the_run_are_not_judged``,
       ``a_wrong_row_fails_whether_its_cell_runs_or_not`` and
       ``the_pending_list_with_clkbuf_4_alone`` (src/check/order.rs); ``cells_in_and_out_of_the_run``
       and ``a_row_out_of_the_run_must_name_a_described_arc_and_table`` (src/check/listed.rs);
       ``left_out_rows_of_cells_out_of_the_run_are_not_judged`` (src/check/sigma.rs). The command
       on a clkbuf_4-only configuration failed before the fix and passes after it.
   * - TR7
     - RV18's check-only library had a test of its reader in ``utsig check sigma`` but none of the
       writer's split, and a left-out row naming an arc the cell lacks wrote the check-only library
       before it failed on the shipped one. RV21's combined standard errors had landed with their
       test.
     - minor
     - ``write_libraries`` makes both texts before it writes either: the shipped library without
       the listed tables and the check-only library with every table. An empty list removes a
       stale check-only library.
     - ``a_listed_table_is_written_to_the_check_library_alone`` (src/run.rs); RV18 and RV21 above.
   * - TR8
     - src/kit/header.rs took SigmaType, TableKind, TimingType and Table2 from cell/ and
       sigma_group_name from write/, and src/spice/measure.rs took Edge from src/cell/arc.rs. The
       kit reader and the worker sat above the stages they feed, and every stage took
       write_atomically from run.rs, which imports them all (RV16).
     - minor
     - Liberty's names (Edge, TimingType, TimingSense, TableKind, SigmaType, sigma_group_name) and
       Table2 are in src/liberty/, which imports nothing else from the crate, and write_atomically
       is in src/files.rs. kit/ and spice/ import nothing from cell/, run, sigma/, mc/, check/ or
       write/. Serde names and Liberty strings are unchanged.
     - ``lower_floors_name_no_upper_module`` and six tests of its scanner (tests/layers.rs); it
       named src/kit/header.rs lines 10 to 12 and src/spice/measure.rs line 4 before the move.
       ``utsig run --jobs 2`` after the move wrote the tt library byte for byte as lib/tt apart
       from the commit in its header comment, and the same build/char, build/sigma and build/gate
       JSON. The scan sees direct paths only, and test modules are exempt.
   * - TR9
     - build.rs listed the worker's files by hand. With src/spice/measure.rs left out of the list
       CI passed, and after an edit to the crossing search ``utsig mc sky130_fd_sc_hd__clkbuf_4
       --samples 200`` ran no ngspice and printed the old figures (rise nominal 0.14261 ns and
       sigma 7.627 ps, where the edited build measures 0.14386 ns and 7.615 ps).
     - serious
     - build.rs finds the worker's files from the code. It follows every module path, ``mod``
       declaration and included file from src/spice/worker.rs, with the mod.rs and lib.rs files
       above each module reached, and hashes them with src/main.rs, Cargo.toml and Cargo.lock. A
       path it cannot follow fails the build. The device table's stamp is found the same way from
       the device modules.
     - ``the_worker_stamp_covers_every_file_the_worker_uses`` and
       ``an_edit_to_the_crossing_search_changes_the_worker_stamp`` (tests/code_stamp.rs, with a
       scanner of its own); the planted fault ``worker_file_left_out`` in signoff's run. A macro
       defined by ``macro_rules!`` in a file outside the followed set is not traced.

SR1 evidence: GATE hold of dlclkp_1
-----------------------------------

On a clock gate, a GATE that falls just too soon lets GCLK rise and then cuts it. The latch loses
its 1 after the output has risen, the rising edge stays nearly on time, and a push-out search
accepts a hold time that ships a shortened or runt GCLK. One deck at one corner shows it.

The deck is tests/cases/review/dlclkp_1_gate_hold.sp, and the README beside it gives the commands
and the whole output. It runs on the C-extracted netlist from ``signoff extract signoff/utsig.toml
sky130_fd_sc_hd__dlclkp_1`` at tt, 25 C and 1.8 V. GATE is high and CLK rises (a straight ramp,
20-80% in 0.1 ns), then GATE falls t_h after CLK's 50% crossing, with 5 fF on GCLK. Every time is
taken at 50% of VDD. The reference run (t_h = 1500 ps) gives a delay of 156.73 ps and a GCLK pulse
of 2002 ps.

==========  ===========  =========  ===========  ==========  ==============
t_h (ps)    delay (ps)   push-out   GCLK pulse   GCLK peak   latch node M0
==========  ===========  =========  ===========  ==========  ==============
-300        none         none       none         0.9 mV      lost
-156        none         none       none         0.88 V      lost
-155        186.8        19.2%      27.7 ps      0.94 V      lost
-153        174.4        11.3%      59.5 ps      1.05 V      lost
-152        170.8        9.0%       71.3 ps      1.11 V      lost
-150        166.0        5.9%       92.6 ps      1.24 V      lost
-145 [*]_   159.7        1.9%       150.5 ps     1.58 V      lost
-141        157.4        0.45%      257 ps       1.80 V      lost
-140.5      157.2        0.33%      308 ps       1.81 V      lost
-140        157.1        0.21%      2002 ps      1.80 V      kept
0           156.4        -0.20%     2003 ps      1.80 V      kept
300         156.7        0.00%      2002 ps      1.80 V      kept
==========  ===========  =========  ===========  ==========  ==============

.. [*] From the same deck with its t_h list set to -162 to -138 ps in 1 ps steps. The other rows
   are the committed deck's own output.

From t_h = -155 to -140.5 ps the latch loses its 1 after GCLK has risen, and GCLK falls before CLK
does. A 10% push-out criterion puts the hold at about -152.4 ps (linear between the -153 and -152
rows), where GCLK is a runt about 66 ps wide that peaks near 1.09 V. That is 12 ps earlier than the
earliest t_h that keeps the pulse whole (-140 ps), and any criterion above 0.33% lands inside the
window. At -156 ps and earlier GCLK has no rising edge at all, which is also the right result of a
met setup of a falling GATE, so there is no delay to search on. A 0.25 ps time step moved these
delays by at most 0.09 ps.

The kit's Liberty (read for attribute names and structure only) gives dlclkp_1 a setup_rising and
a hold_rising group on GATE related to CLK, each on the template vio_3_3_1, and these groups carry
violation_delay_degrade_pct. The kit's own tables therefore use a delay-degradation criterion, so
an outcome search may land away from them. Its criterion is then written in the report and in
models.differs. Over the seven cells the kit has 42 setup, hold, recovery and removal tables. The
outcome search covers 17 of them: every setup and hold of dlxtn_1, dlclkp_1 and sdlclkp_4, and
dfrtp_2 removal. With the figures of DR10 (12 bisection runs a point, 0.25 to 0.56 s a run), these
17 tables of 9 points add about 270 to 600 CPU-s, or 2 to 5 minutes on 2 cores, per corner.
