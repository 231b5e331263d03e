Design review
=============

This table keeps the faults found in the plan: F1 to F15 from the first round of reading, R1
and R2 from a second reading of the plan against the specification, G1 to G4 from the review
of the surrogate and model-path steps, U1 to U6 from the second review, which used the project
as a new user would on a fresh clone, H1 to H5, which OpenSTA, Yosys and ngspice runs of the
planned SPEF and Liberty showed, and the round-4 rows (R4-), which came from using the written
Liberty as a timing engineer would and from a clean-clone CI run. Each case that held is kept with its fix and the test, run or
order of work that covers it. Severity is high where a gate could pass on a wrong model, medium
where a check or budget would break, low where only a report would mislead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - F1
     - ``fit`` rewrote the committed table, so [[rebuilt]] compared a file with itself
     - high
     - ``fit`` writes build/tables only; tables/ changes by the copy the README gives
     - ``surrogate::fit::tests::fits_are_byte_equal_over_jobs_and_all_and_never_write_tables``;
       signoff's [[rebuilt]] on ``tables/sky130A/*.csv`` after CI's ``udcap fit --kit sky130A --all``
   * - F2
     - the default bench geometry was a table corner and training node, so the 2 % VDD gate
       measured rounding
     - high
     - gate cases off every node; the minimum-pitch case is reported only
     - ``net::build::tests::gate_case_on_a_grid_line_fails``,
       ``bench::cases::tests::gate_case_of_the_cases_file_on_a_node_fails``,
       ``bench::cases::tests`` on every layer's gate case; the minimum-pitch case is ``reported``.
       The met1 1.3 x / 1.4 x case sits 0.24 % in ln w from the solved width line 0.181558 um,
       so its width is read almost on a line; the met1 last-cell case and the other layers' cases
       sit mid-cell
   * - F3
     - the permittivity fault sat in the dielectric under the layer, where glitch barely moves
     - medium
     - plant it in the band filling the bench layer's own level
     - signoff faults ``permittivity_halved`` (row ``model_met1_peak_diff_high``: 0.061 % of VDD
       clean, 3.42 % faulted at tt with plain cells) and ``permittivity_halved_stack`` (row
       ``stack_overlap_worst``: 2e-14 % clean, 50 % faulted)
   * - F4
     - a three-line pattern loads victim and aggressor differently
     - high
     - four-line pattern quiet, victim, aggressor, quiet
     - ``solve::tests::victim_and_aggressor_agree_within_the_error_estimate`` (1.0e-6 against an
       error estimate of 3.2e-5 on met1 at minimum pitch)
   * - F5
     - resistance cross-checks compared sources of different corners
     - medium
     - hold same-corner pairs only, report the rest in their own terms
     - ``kit::tests::sky130a_resist_held_against_lef_on_every_conductor``,
       ``kit::checks::tests::held_limit_both_sides``,
       ``kit::tests::ihp_sheet_resistance_held_against_magic_and_lef_reported`` (ITF RPSQ held
       against Magic's nominal resist, 0.00 % on all seven metals; LEF RPERSQ, the
       high-resistance corner, reported at -14.3 to -24.1 %; OpenROAD's set_layer_rc reported
       on Metal1 to Metal5, which are the only layers it sets); signoff rows ``stack_sheet_worst``
       of both configurations
   * - F6
     - ihp-sg13g2 decks could not load their OSDI models; sky130A runs depended on HOME
     - high
     - udcap writes its own .spiceinit in each run folder with absolute paths
     - ``bench::glitch::tests::same_measures_whatever_pdk_and_home_say`` (sky130A; the ihp-sg13g2
       run comes with that kit)
   * - F7
     - a failed measure under a fault is a crash, and a hand estimate fed from the faulted net
       agrees with it
     - high
     - hand estimates read net.toml, written from the field-solved matrix; the width is judged
       only above 5 % of VDD and its crossings may fail; the aggressor's crossings are measured
       in either direction
     - ``bench::hand::tests::width_not_judged_below_floor``,
       ``bench::hand::tests::width_above_floor_needs_its_crossings``; signoff faults
       ``coupling_to_ground`` and ``aggressor_edge_swapped``
   * - F8
     - held-out points never scored the table's last interval
     - medium
     - held-out points in the first and last interval of each axis and the corner cells
     - ``surrogate::heldout::tests::points_cover_the_end_intervals_and_corner_cells``,
       ``surrogate::heldout::tests::points_avoid_every_node_line_and_training_point``; the
       ``heldout_*`` rows of signoff/sky130A.toml
   * - F9
     - ihp-sg13g2 ground plane and a doubled dielectric name
     - medium
     - ground at the top of Trench; the ITF read as an ordered list
     - ``kit::tests::ihp_ground_at_the_bottom_of_trench_misses_the_plate_check`` (Metal2 to
       Metal5 -8.64 to -3.57 % from the bottom of Trench against -0.18 to -0.06 % from its top),
       ``kit::tests::ihp_topmetal2_spans_both_oxtopmetal2_bands_each_named_by_its_line``,
       ``kit::itf::tests::a_name_given_twice_stays_twice_in_order_with_its_lines``; signoff row
       ``stack_plate_worst`` of signoff/ihp-sg13g2.toml
   * - F10
     - one fixed relative-change threshold hides an error of up to 260 times it
     - high
     - delta = tol x (1 - rho); tol 1e-4, checked against a direct solve
     - ``solve::tests::sor_matches_a_direct_solve`` (worst term 1.5e-6 from a banded Cholesky
       solve of the same system at level 0)
   * - F11
     - CI could not finish in 60 minutes once faults were counted
     - medium
     - one [[fault]] entry per named fault, one row each, release-profile tests
     - the CI time in README.md, measured on the run named there
   * - F12
     - one ngspice process per scenario broke the per-case budget
     - medium
     - one deck per case and scenario group; the model library section is written out as plain
       includes, because ``.lib`` took 8.8 s to load here against 0.2 s
     - the per-case time in README.md
   * - F13
     - the SPEF x1000 fault would crash the bench or run 1000 times longer
     - medium
     - window sized from the reference net
     - ``udcap glitch`` sizes the window from the field-built net only
       (``bench::glitch::tests::window_ignores_the_table_built_line``: a table-built line 1000
       times too heavy gets the same stop); signoff's [[fault]] entries ``spef_cap_x1000`` (caught
       by ``model_met1_peak_diff_low``) and ``spef_cap_x1000_ratio`` (caught by
       ``gate_spef_cap_ratio``), whose faulted glitch deck finishes
   * - F14
     - SOR at the plan's node limit and a textbook omega missed 1 s per solve
     - medium
     - level 0 under 20,000 nodes, omega from the measured Jacobi radius, cap three times the
       predicted sweeps
     - ``mesh::tests::level_0_stays_under_20000_nodes_for_every_sky130a_layer`` (14,198 worst),
       ``solve::tests::the_cap_is_three_times_the_predicted_sweeps``,
       ``solve::tests::reaching_the_sweep_cap_gives_no_matrix``
   * - F15
     - a 5 % table error can exceed the 2 % VDD glitch gate
     - high
     - 2 % design target at held-out points; gate cases off grid
     - the ``heldout_*`` rows (5 %, the specification's); worst measured 0.48 % (met4 c_self,
       ``udcap heldout --kit sky130A`` on the committed tables); the ``model_*`` rows on every
       layer's gate case
   * - R1
     - no check exercised lateral flux: horizontal plates pass with horizontal-edge coefficients
       of half their value, and coupling could be wrong by tens of percent with every gate met
     - high
     - closed-form vertical plates in one dielectric and across two horizontal layers
     - ``udcap closed-form`` and ``solve::tests::closed_form_cases_within_one_percent``
       (vertical plates 0.011 % and 0.016 %); the square coaxial line is open (pending
       ``udcap:closed-form:square-coax``)
   * - R2
     - eleven of thirteen tables are held only to 5 % held-out error, which can move a glitch by
       about 2.7 % of VDD with every gate met
     - high
     - one gated glitch and delay case near minimum pitch for every table
     - the ``model_*`` rows of signoff/sky130A.toml: peak difference and delta-delay bound
       figures of the gate case of li1 and met1 to met5, and of met1's last cell, at tt, ss and ff
   * - G1
     - a table level picked only for accuracy breaks the CI budget: level 1 misses 0.5 % on every
       layer and level 2 costs 5 to 32 s a solve
     - medium
     - levels 0 and 1 extrapolated at the study's order 1.5, within 2 s a solve
     - ``udcap refine --kit sky130A`` in CI (fails when the table level misses 0.5 % anywhere;
       worst 0.093 %, doc/refinement.md); ``solve::table_level::tests::the_table_level_is_within_half_a_percent_of_level_two``
   * - G2
     - the permittivity fault is caught only because the tables were fitted before it
     - high
     - hold each adjacent pair's overlap within 0.5 % and each plate within 6 % of Magic
     - rows ``stack_overlap_worst`` and ``stack_plate_worst``;
       ``kit::tests::sky130a_band_changed_by_one_percent_fails_the_overlap_check``,
       ``kit::tests::sky130a_halved_permittivity_of_a_level_fails_the_overlap_check``,
       ``kit::tests::sky130a_plate_just_past_six_percent_fails``; signoff fault
       ``permittivity_halved_stack``
   * - G3
     - gate cases with a 5 % VDD peak cannot fail for a 5 % table error
     - medium
     - each gate length makes the larger peak at least 20 % of VDD at tt, or the largest reached
     - benches/cases.toml gives each gate case's peak at tt (20.10 % to 33.50 % of VDD) and the
       reason for its length
   * - G4
     - a table refitted with ``--layer`` or ``--jobs 4`` wrote another command line into its
       header than CI's ``--all``, so [[rebuilt]] failed a correct table
     - medium
     - one standard command line per layer in the header
     - ``surrogate::fit::tests::fits_are_byte_equal_over_jobs_and_all_and_never_write_tables``
   * - U1
     - from a second clone with a damaged met1 table, ``udcap table`` printed the first clone's
       value, and ``fit`` wrote into the first clone's build/, because the root was the folder the
       binary was built in
     - high
     - the root is the nearest folder upward from the working folder that holds kits/, tables/,
       benches/ and decks/, else ``$UDCAP_ROOT``, else an error; default outputs go under it
     - ``project_root::each_copy_reads_its_own_table``, ``project_root::fit_writes_under_its_own_copy``,
       ``paths::tests``
   * - U2
     - a table with c_couple above c_self, or one c_self node 10 times or 30 % high, was read and
       used; glitch then failed on a negative ground capacitance naming no table
     - high
     - every reader and ``fit`` before writing hold the shape rules and name file, line and rule;
       a table scaled as a whole still reads and is listed on signoff/pending
     - ``surrogate::table_rules::tests::every_node_off_by_30_percent_or_10x_fails``,
       ``surrogate::table_rules::tests::every_committed_table_passes``,
       ``surrogate::fit::tests::a_fit_breaking_the_table_rules_is_refused_before_writing``
   * - U3
     - a rerun with ngspice missing deleted the finished run; failed and interrupted runs left
       NAME.partial; ``--segments 1`` replaced the default run of the same name
     - medium
     - the earlier run is moved aside only once the new one is whole; a failure removes its staging
       folder, a stale one is removed at the next start; segments and the line's path name the folder
     - ``bench::glitch::tests::ngspice_missing_keeps_the_earlier_run``,
       ``bench::glitch::tests::options_that_change_the_results_name_the_folder``,
       ``spice::run_folder::tests``
   * - U4
     - ``udcap solve --lines 100000`` ran for minutes in the net check with no output, and
       ``--width 1e6`` reported a mesh interval of -27000003.71 um
     - medium
     - at most 64 lines, a net check in one sweep, and a width or spacing past the largest the
       section holds named with that largest value
     - ``section::tests::a_large_net_list_is_checked_in_one_sweep``,
       ``extent::tests::the_mesh_builds_at_the_largest_and_fails_just_past_it``
   * - U5
     - held-out seeds 2 and 4 drew all eight scrambled met1 widths within 1 %, and seeds 1, 5 and
       90417 six of eight, so another seed was no new sample
     - medium
     - a nested scramble of the Halton digits; seed 1 stays the gate and its new points were
       scored once, after the draw was final
     - ``surrogate::heldout::tests::seeds_share_at_most_three_scrambled_widths_or_spaces_on_met1``
   * - U6
     - ``udcap hand | head -5`` panicked on the closed pipe, ``--len 500um`` was refused, and
       ihp-sg13g2 was called an unknown kit
     - low
     - SIGPIPE at its default action, lengths read as ngspice reads numbers, planned kits named
       as not built yet
     - ``closed_pipe::stack_into_a_closed_pipe_ends_quietly``,
       ``spice::spice_number::tests::length_reads_as_ngspice_does``, ``messages``
   * - H1
     - Yosys cannot map a design onto the four bench cells: ABC stops on ``a&b``, ``a|b``,
       ``~(a&b)`` and a21oi's own function and asks for a two-input gate
     - medium
     - the Liberty also carries sky130_fd_sc_hd__nand2_1, characterised and judged like the others
     - ``yosys_map::committed_sample_maps_onto_its_cells_and_proves_equal`` (49 nand2_1, 13 inv_2
       and 9 a21oi_1, SAT proof against the RTL) and
       ``yosys_map::library_of_the_four_bench_cells_fails_to_map``; CI maps the tt, ss and ff
       libraries it has just built with ``--ignored``
       (``yosys_map::built_tt_library_maps_onto_its_cells_and_proves_equal`` and its ss and ff
       twins), each to the same 49 nand2_1, 13 inv_2 and 9 a21oi_1 and proved equal
   * - H2
     - "no net left unannotated" fails on every correct SPEF: a SPEF of the two lines only leaves
       vin, ain and the receivers' output nets unannotated (four drivers), and a pin that bench.v
       lacks gives Warning 1647 while the report still reads 0 unannotated
     - high
     - line.spef has *PORTS and a *D_NET for every net of bench.v, each with *RES joining its
       pins; a reading fails on any Warning or Error line and on any unannotated driver
     - ``sta::tests::a_spef_of_the_two_lines_only_leaves_drivers_unannotated_and_fails``,
       ``sta::tests::a_pin_that_the_bench_lacks_warns_while_the_annotation_is_whole_and_fails``,
       ``net::spef::tests::opensta_reads_the_written_files``; signoff's spef bench reads every
       case's SPEF at three corners in CI
   * - H3
     - OpenSTA's default report cannot hold spef_cap_ratio to 0.1 %: ``report_net`` prints
       0.02 pF for a 20.418 fF net, and a coupling capacitor listed once leaves the aggressor at
       0.070 of its 0.110 pF
     - medium
     - ``report_net -digits 6`` in fF; every coupling capacitor is listed in both nets, and the
       reader refuses one listed once
     - ``net::spef::tests::opensta_reads_the_written_files`` (both nets within 1e-5 of ground plus
       coupling), ``net::spef::tests::garbled_files_fail_with_file_and_line``,
       ``spef_hand::spef_cap_ratio_inputs_match_the_hand_product``
   * - H4
     - a fixed 7 x 7 grid misses signoff's between-point bound: a21oi_1 A1 rising at tt misses
       max(5 %, 2 ps) by 1.03 to 1.26 times in the last slew interval at low loads
     - high
     - the grid starts at 7 x 7 inside the kit's index range and gains a line wherever a simulated
       midpoint misses bilinear interpolation by more than half of max(5 %, 2 ps), up to 24 lines
       a side (inv_2 A needed 18 x 18 at ss)
     - ``liberty::grid::tests``; signoff's arcs check at three corners in CI
   * - H5
     - signoff's Liberty checks would not run while ``[models] no_liberty`` stood
     - high
     - signoff/sky130A.toml drops ``no_liberty``, lists the five cells and gives each corner its
       ``lib``, which signoff merges with the locked corner
     - ``signoff run signoff/sky130A.toml`` in CI runs logic, liberty, arcs and reference on five
       cells at three corners
   * - R4-1
     - OpenSTA cannot compute power from the written Liberty: ``report_power`` with two inverters
       stops with Critical 226, unsupported table axes, because the power template's variable_1 is
       input_net_transition
     - high
     - power templates run over input_transition_time and total_output_net_capacitance
     - ``liberty_use::opensta_reports_the_power_of_two_inverters`` (3.28e-7 W, no warning), on the
       committed sample and in CI on the library just built;
       ``liberty::write::tests::power_templates_run_over_input_transition_time``
   * - R4-2
     - the Liberty has no design-rule limits: inv_2 driven by 3 ns into 1 pF reads a -0.048 ns
       delay and ``report_check_types -max_slew -max_capacitance -violators`` flags nothing
     - high
     - max_transition on every pin and max_capacitance on every output at the last index of its
       tables, default_max_transition in the header; the reader holds each limit to its tables
     - ``liberty_use::every_cell_past_its_limits_is_flagged_by_pin``,
       ``liberty::write::tests::limits_sit_at_the_largest_index_of_a_small_table``,
       ``liberty::read::tests::a_limit_off_its_tables_fails_with_its_line``
   * - R4-11
     - a fixed 3 ns, 1 pF case flags inv_2 and not buf_8, which is characterised to 5 ns and 5 pF
     - medium
     - each cell is driven 0.1 % past its own limits and 0.1 % inside them (a load at least 2 fF
       past, because OpenSTA takes a capacitance slack under 1 fF as zero)
     - ``liberty_use::every_cell_past_its_limits_is_flagged_by_pin``,
       ``liberty_use::every_cell_inside_its_limits_is_not_flagged``
   * - R4-3
     - a one-cell ``lib`` run wrote a one-cell library over the five-cell one; two runs 5 s apart
       both ended rc 0; a refused start deleted the last run's logs; a duplicate cell was found
       after 56 s of simulation; ``--jobs 100000`` started 6,033 threads
     - high
     - only the whole cell list writes the library, ``--cell`` writes cells/CELL.lib; a run stages
       in CORNER.partial under the owner marker and carries the earlier folder's other entries
       over; names, kit, corners, netlists and jobs (1 to 64) are checked before any thread or
       file
     - ``lib_runs::refused_starts_change_nothing_and_start_no_ngspice``,
       ``lib_runs::a_cell_run_keeps_the_library_and_refuses_a_run_started_meanwhile``,
       ``lib_runs::jobs_64_is_accepted_and_a_failed_run_keeps_every_earlier_file``,
       ``lib_runs::a_live_owner_of_the_corner_refuses_a_second_run_and_leaves_other_corners_free``
   * - R4-10
     - both kits name their corners tt, ss and ff, so library paths and locks keyed by corner
       collide
     - medium
     - build/lib/KIT/CORNER for the library, its runs and its lock
     - ``lib_cmd::tests::a_corner_stages_under_its_kit_and_planning_writes_nothing``; no test runs
       two kits against each other while ihp-sg13g2 has no Liberty
   * - R4-4, R4-8
     - a point's delay depended on the edge before it: a21oi_1 A1 rise at 10 ps and 0.5 fF read
       67.84 ps after a 0.148 ns hold against 74.4 ps from DC (8.9 %, outside max(5 %, 2 ps)),
       and no hold fixes it (16 ns 72.2 ps, 256 ns 73.4 ps)
     - high
     - each point is one input edge from its DC operating point, as signoff simulates it;
       report.md gives each arc's spread to the just-switched history at the smallest load
     - ``liberty::characterise::tests::a21oi_a1_rise_at_the_first_node_is_one_edge_from_dc``,
       ``liberty::characterise::tests::a21oi_a1_rise_of_the_committed_sample_holds_off_the_grid``,
       ``liberty::characterise::tests::a21oi_a1_rise_after_a_hold_creeps_towards_the_dc_reading``;
       doc/internal-nodes.md
   * - R4-6
     - sky130A ss and ff miss the kit median (13.0 % and 16.2 % after R4-8) for a reason outside
       udcap: the kit's ss and ff tables follow the original micro-binned models, not the
       combined ones that signoff and udcap use
     - medium
     - ss and ff stay out of the written library and on signoff/pending with the measured cause;
       ``unlike_kit`` is not used, because it drops the comparison whole
     - doc/sky130-corners.md and its script; signoff/pending rows ``udcap:liberty:ss`` and
       ``udcap:liberty:ff``

   * - R4-5
     - the characteriser and the net builder lean on the glitch bench: liberty/ imports its
       ngspice runner, deck rendering and cells, net/build.rs imports bench::cases, and
       surrogate/table.rs and table_rules.rs import each other
     - medium
     - src/spice holds the runner, templates, SPICE numbers and run folders, src/kit the cells,
       corners and corner Liberty, net/ the geometry and bench settings that build reads; the
       checked table reader sits with the rules; only main.rs and sta_cmd.rs reach into
       src/bench from outside
     - a grep of the import graph at the merge of branch ``spice``; decks of every case, the 13
       tables and the tt library byte-identical before and after (``udcap glitch --decks``,
       ``udcap fit --all`` on both kits, ``udcap lib --kit sky130A --corner tt``, each compared
       with ``diff -r`` or ``cmp``)

   * - R4-7
     - the README needs three set-up commands, because the tests characterise netlists that only
       ``signoff extract`` writes
     - medium
     - ``udcap lib`` and the tests that characterise extracted netlists write a missing one with
       ``signoff extract signoff/KIT.toml CELL...`` under a lock on build/extracted
     - ``extract::tests::threads_started_together_extract_once_and_all_read_the_netlists``,
       ``extract::tests::a_failed_or_empty_extraction_fails_quoting_signoff_and_leaves_build_as_it_was``,
       ``lib_runs::a_missing_netlist_is_extracted_by_signoff_before_any_run``; ``cargo test
       --release --locked`` alone on a fresh clone with no build/ and an empty HOME (641 passed,
       438 s, on branch ``setup``)
   * - R4-8 (budget)
     - a fault entry rebuilt the release binary in a copy at another path (about 90 s each, 7
       entries), and a fault build must put its binary where the benches run it
     - medium
     - a ``fault`` profile without optimisation on dependencies that .ci/run builds first (25 s
       a fault build); each build replaces target/release/udcap in its copy with
       ``cp --remove-destination``, because signoff hard-links the copy's files to the project's
       and a plain ``cp`` would write the faulted binary into the project's own
     - ``signoff run signoff/sky130A.toml --only faults``: faults 7 of 7 caught; the project's
       binary unchanged after it; ``lib_runs::jobs_default_to_the_cores_that_taskset_allows``
       for ``--jobs``

Notes
-----

- The plan takes omega from Gauss-Seidel change ratios over the first sweeps. On met1 at minimum
  pitch those ratios read 0.980 after 60 sweeps against a true contraction of about 0.99992, and
  the omega from them needed about 13,000 sweeps a row. Lanczos steps on the scaled Jacobi
  operator give the radius instead; omega = 2 / (1 + sqrt(1 - mu^2)) as planned, and 684 to 724
  sweeps a row.
- The plan expected the sky130A series plate check to miss Magic's ``defaultareacap`` by about 8 %
  on met1; the derived stack gives +1.10 % there and +4.52 % at worst (met3), from
  ``udcap stack --kit sky130A``. Since the surrogate step it is held within 6 %.
