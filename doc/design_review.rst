Design review table
===================

One row for each finding of the plan's four reviews: the design review (DR), the second review
(R2), the review of the stack redesign (S) and the review of the input network (I). "Covered" names the test or run that holds the
finding; "open" names the part that will bring it. The findings themselves, with their failing
cases, are in "Design review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 7 25 23 45

   * - id
     - finding
     - state
     - test or run
   * - DR-1
     - device tables take PSP's intrinsic capacitances
     - covered
     - ``henbit gmid`` takes cgg, cgs, cgd and cdd from an .ac as Im(Y) / (2 pi f).
       ``tests/test_gmid.py::test_capacitances_against_an_independent_probe`` holds one table point
       to ``tests/cases/gmid_point.sp`` within 5%, and ``::test_gm_against_a_finite_difference``
       holds gm_id to the table's own currents within 2%. ``henbit size driver`` sizes C_N from the
       tables' cgd at pre_layout 0 with the drawn gate-drain wiring (sizing notes, section 15).
       ``benches/cgd.sp``, an .ac probe of the forty drawn fingers, reads 75.0 fF at pre_layout 0
       where PSP's [cgd] gives -8.2 fF; ``tests/test_cgd_probe.py`` holds its method to a linear
       capacitor network within 1% and the drawn C_N to its figure plus the wiring within 2%.
   * - DR-2
     - cn_tripled finds no row to fail as planned
     - covered: the fault names spec:k
     - The recorded probe is in the sizing notes, section 14: the drawn slice with C_N at three
       times its area, re-drawn and extracted as the fault builds it, reads K from -2.07 to -1.67
       at every corner and temperature. The fault ``cn_tripled`` (``tests/faults/cn_tripled.patch``,
       its [[fault]] in the sign-off configuration) must fail spec:k in every signoff run; on the
       sizes of ``henbit size driver`` it takes C_N from 7.95 um to 13.77 um. Cin
       change with C_N tripled was not probed: the slice is unstable there.
   * - DR-3
     - drains and cascodes overstressed near compression
     - covered: the row device_stress is met on the extracted slice
     - The drawn raised stack splits the swing with the cascode gates at 0.93 VDD and a share of
       0.34 on the extracted slice. signoff's pwr bench measures every drain-source, drain-gate and
       gate-source peak of M1 to M4 up to 3 dB past the OP1dB drive (sizing notes, section 12).
   * - DR-4
     - a binary trim steps linearly
     - covered
     - The reference's complementary-TC term cuts the untrimmed spread to 1.17 times, and its linear
       trim of 28 base units steps 2.2 to 3.5% (the reference's design record, section 11).
       ``henbit size bias`` prints the step at every code at the nine points and exits 2 where one
       exceeds 9%: ``tests/test_size_bias.py::test_table_at_every_code_and_point``,
       ``::test_steps_are_linear_in_the_code`` and ``::test_trim_that_misses_fails``.
   * - DR-5
     - trimming again at each temperature hides the drift
     - covered: the stretch row itail_drift
     - benches/trim.sp holds the start-up code while the die goes to -40, 27 and 125 C.
       ``tests/test_bias_benches.py::test_drift_holds_the_start_up_code`` holds it to a stand-in
       whose current moves 0.2%/K.
   * - DR-6
     - the start-up row passes a reference that never starts
     - covered
     - benches/startup.sp judges each transient against the op current at the same corner and code
       and prints no time where the current never settles. ``tests/test_bias_benches.py::
       test_reference_that_never_starts_fails`` and ``::test_op_must_carry_half_of_itarget``. The
       fault ``startup_removed`` leaves every startup run without a time, which signoff counts as
       no catch (a 'tool:' row of signoff/pending); ``::test_startup_removed_never_starts`` runs the
       patched reference on the schematic and expects both ramps' error lines.
   * - DR-7
     - the replica is sized apart from the pair
     - part: ``henbit size driver`` writes the replica as rep_nf of M1's own fingers under as many
       of M3's; open: ``henbit size bias`` reading build/driver/sizes.tcl
     - ``tests/test_sizes.py`` holds the replica's finger equal to M1's.
   * - DR-8
     - the benches never receive the sized tank inductors
     - covered
     - ``henbit size driver`` writes ``tanks.spice`` with the sizes; the committed
       ``benches/tanks.spice`` is its output, which signoff's rebuilt check holds equal to a fresh
       run. The sp and pwr benches include it from $ROOT, and ``tests/test_sp_deck.py`` runs the sp
       deck without the file and expects the error.
   * - DR-9
     - Cin defined loosely enough to be halved or of the wrong sense
     - covered
     - The pwr post script takes Cin per side as Im(I_g / V_inp) / (2 pi f0), V_inp from the gate inp
       to vss and I_g the current into the source pin and from the gate tank, all phasors from one
       Fourier integral over the same 4 cycles. ``tests/test_pwr_deck.py::test_standin_input_by_hand``
       drives a linear gate of 600 fF || 500 ohm through the bench's source, balun, a 600 fF Cs and
       the gate tank, and reads the hand value within 0.5%; half of it, its negative and the source
       pin's current alone each lie more than 10% away. ``tests/test_pwr_post.py::test_level_by_hand``
       splits a gate's current between the pin and the tank, so that reading either alone fails.
   * - DR-10
     - the signoff run breaks the CI budget
     - open: with the reference, ``.ci/run`` on two cores took 3640 s, 40 s past the budget
     - One transient a corner, 16 levels, each held for 30 cycles and 4 measured at 32 steps a
       cycle; I-2 gives the count. trim, startup and psr run with KLU. ``.ci/run`` prints its wall
       time (sizing notes, section 13). No test runs a deck that signoff runs in the same
       ``make test``.
   * - DR-11
     - fault sub-runs time out
     - covered for cn_tripled; open for the other faults
     - The fault's build is ``make layout`` and it simulates spec:k alone, 9 sp runs: 77 s on one
       core (``-j 1``, on the first slice before its cascode bias changed, 2026-12-19) and 28 s in
       the CI run of commit 464a1e3 on 8 cores, where signoff gives each fault one core.
   * - DR-12
     - the pwr deck can exhaust memory
     - covered
     - The deck saves 22 vectors. ``tests/test_pwr_deck.py::test_extracted_deck_runs_in_4_gb`` reads
       the vectors and points of signoff's three runs of the whole deck on the extracted slice, then
       runs the deck for one short level on signoff's extracted netlist under ``prlimit`` at 4 GB less
       three copies of those vectors. ``::test_address_space_limit_stops_ngspice`` holds that the
       limit bites.
   * - R2-1
     - K and mu measured with the predriver's lossy tank inside the two-port hide an unstable slice
     - covered: fixed in the sp bench, with I-3 for the gate tank
     - The first slice's sp bench took K and mu with the port-side input tank out (on its extracted
       netlist, signoff run of 2026-12-19 21:25, least K read 2.6 to 3.6 times high with the tank).
       The tank now lands at the gates and stays for the gate's DC; I-3 takes its loss out instead.
   * - R2-2
     - the bias-adaptation table picks codes by OP1dB and ignores gain expansion
     - part: the pwr post script prints gain_expansion_db; open: the table arrives with the DAC
     - ``tests/test_pwr_post.py::test_first_compression_counts_and_expansion_is_reported``.
   * - R2-3
     - the stress sweep ends 3 dB past the expected OP1dB drive, not the measured one
     - covered
     - The drive list runs from -35 to +3 dBm at every corner. The post script prints vds_peak_v
       only where the last level lies 3 dB past the OP1dB drive of the same run, and otherwise
       exits 1 and says so. ``tests/test_pwr_post.py::test_sweep_ending_short_of_3_db_fails``
       (2.9 dB fails, 3.0 dB passes).
   * - R2-4
     - start-up proved only with a 1 us ramp
     - covered
     - The start-up is DC-coupled (the reference's design record, section 1). benches/startup.sp
       runs a 10 ms ramp after the 1 us one and fails where either never settles.
       ``tests/test_bias_benches.py::test_reference_that_starts_only_on_the_fast_ramp_fails``.
   * - R2-5
     - the cascode's drain-to-substrate voltage is not checked
     - covered: printed for the datasheet, no row
     - The pwr post script prints vdb_peak_v, the peak of outp and outn against vss over the same
       levels as vds_peak_v: 7.02 V at ff_cold on the extracted slice, against the kit's 12 V
       (sizing notes, section 12). ``tests/test_pwr_deck.py::test_standin_stress_by_hand`` holds it
       to the drain's DC plus its swing; at the bench's 32 steps a cycle it reads 23 mV high against
       the 10 mV allowed, a listed miss (sizing notes, section 13).
   * - S-1
     - stress measured on M1 to M4 only, so a third stacked device is never held
     - covered for the two-device stack; a stack with more devices adds its rows to the post
       script's list
     - The post script's list of RF-path transistors names drain, gate and source of M1 to M4, M1's
       and M2's gates at the gate pins inp and inn; the top cell labels x1, x2, c1 and c2 on metal.
       ``tests/test_pwr_post.py::test_m1_gate_is_the_gate_pin`` reads M1's peak at the gate pin,
       where the source pin would read 0.39 V more. ``tests/test_pwr_post.py::test_stress_on_one_device``
       puts the worst peak on M1 alone, on M3 alone and on M4 alone, each a top device or the first
       or last of the list.
   * - S-2
     - the share rule ignores the gate's DC level; both stacks starve the trough at ss_hot
     - covered
     - The large-signal study, section 1, sizes the share and the gate's DC as one pair from both
       ends of the swing, and section 2 checks each candidate's ss_hot trough and ff_cold peak by
       hand before its runs. The trough predicts OP1dB at ss_hot within 0.7 dB for all four designs;
       selfbias and stack3 starve it, as the finding expected. The replica gets a matching cascode
       (section 4). ``henbit size driver`` sizes the pair the same way and exits 2 with the end that
       fails; ``tests/test_size_driver.py::test_no_share_and_level_fit`` gives it a stress limit that
       no share meets at the peak, and one that the share meets only by overstressing M1.
   * - S-3
     - the gain budget cannot close as listed, and gain is a met row
     - covered on the extracted slice
     - In the large-signal study every stack without a step-up misses gain at ss_hot by 2.4 to
       3.6 dB on its schematic, as the finding said. The drawn captap meets gain at every corner on
       its extracted netlist, 1.1 dB short at ss_hot on its schematic, whose single instance of 40
       fingers carries about ten times the gate conductance of the 40 single fingers that the
       extraction gives (sizing notes, section 14).
   * - S-4
     - the gm/ID tables have no source-to-body axis
     - covered
     - ``henbit gmid`` sweeps VSB (0 to 4 V by default) and writes a vsb column.
       ``tests/test_gmid.py::test_gate_voltage_above_the_substrate`` finds the gate voltage of the
       table's current at VSB = 2 V with an independent dc sweep, within 10 mV.
   * - S-5
     - the trim search re-solves with no check of the quiescent current
     - covered: every bench that needs full-scale current runs the trim search, sets the code by
       alter and checks the quiescent current before each analysis
     - ``tests/test_sp_deck.py::test_moved_operating_point_stops_the_run`` and
       ``tests/test_pwr_deck.py::test_moved_operating_point_stops_the_run`` force a moved operating
       point and expect the error. ``tests/test_bias_benches.py::
       test_code_changed_after_the_search_stops_the_run`` and ``::test_guard_limit_is_one_percent``
       do the same for the trim and startup benches.
   * - I-1
     - common-mode stability loses every guard at once
     - covered
     - The gate tank lands per side between each gate and the centre tap inc; Rcm (132 ohm at tt)
       runs from inc to the bias line, which Cdec (810 fF) holds at AC ground, and Rb (841 ohm)
       loads each gate to it too. kcm, mucm and spur are binding rows that signoff measures on the
       extracted slice at every corner and temperature (sizing notes, sections 11 and 12).
       ``tests/test_pwr_post.py::test_spur_on_each_node_against_the_output`` holds spur_dbc to every
       output and drain against the output's fundamental, and ``::test_spur_is_interpolated_at_3_db_past``
       to the levels up to 3 dB past the OP1dB drive. The input-network probe's line at 0.75 f0 on
       outn is traced in the sizing notes, section 14: no oscillation.
   * - I-2
     - the settle count no longer holds, and a count that does hold breaks the CI budget
     - covered
     - The gates take their DC through the gate tank; the source pins sit at the balun's 0 V. The
       slowest network that the drive moves settles with 3.4 cycles (sizing notes, section 13), and
       each level is held for 30. ``tests/test_pwr_deck.py::test_schematic_settling`` (three corners)
       and ``::test_extracted_settling`` (ff_cold) fit the time constants of the cascode gates, the
       gates, the centre tap, the cascode's source, the drains' current and the output's envelope
       with ``benches/post/settle.py`` (``tests/test_settle.py``), hold the count to five of the
       slowest, and compare one level after 30 and 120 cycles.
   * - I-3
     - K and mu taken with the gate tank's loss measure the bench
     - covered: fixed in the sp bench
     - ``benches/sp.sp`` takes the K, mu, kcm and mucm touchstone files with the gate tank's series R
       at a milliohm and its L kept, after the operating-point check, and keeps the loss for gain_db
       only. ``tests/test_sp_deck.py::test_gate_tank_loss_only_in_the_gain_run`` holds both runs'
       input admittance to a linear stand-in by hand within 1%, and
       ``::test_moved_operating_point_stops_the_run`` forces a moved operating point there.
