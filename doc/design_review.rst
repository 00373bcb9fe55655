Design review
=============

The plan of VANTH was reviewed before design work began. Each finding below
was read and calculated from the specification and the plan, with no
simulation, and each fix was folded into the plan before the first circuit. The last column names the
bench or make target that now covers the case, and the configuration is
``signoff/vanth.toml`` unless stated. Finding 11 came later, from a second
reading of the plan and the specification with no simulation. Findings 12 to
19 came from a review of the first circuit, whose stress, sfdr and settle
benches were run at three crossings of the specification's ranges, and from a
reading of the layout, model and fault plan. Finding 20 came from the first
run on the extracted core, and findings 21 and 22 from the first runs of the
model bench. Findings 23 to 27 came from a review of the high-frequency mode
and the drawn macro in the plan, read and calculated against the
specification with no simulation, after the built design had been measured
at 19.6875 to 39.6875 MHz. Findings 28 to 32 came from a review of the first
build of the mode and of the plan's repairs, read against the specification
and the built netlists with no simulation, after the built design had been
measured in a clean-clone CI run and at the stress bench's waveforms in
high-frequency mode.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The harmonic budget was summed as powers. In the 64-sample record every
       mechanism's 3rd harmonic folds to bin 29, so six terms at -72 dBc add
       as amplitudes to about -59 dBc.
     - serious
     - Static and slope-dependent terms add as amplitudes, the two sums in
       quadrature, and the total stays at or below -67 dBc.
     - ``sfdr`` bench prints ``hd2_dbc`` and ``hd3_dbc`` at every corner
   * - 2
     - The follower's current source sat 50 mV out of triode at the top of the
       swing at ss_cold, which alone gives about -63 dBc.
     - serious
     - Top of the swing near 1.45 V, current-source Vdsat near 0.1 V at
       ss_cold, held by a DC sweep of both followers.
     - ``make followers`` (``followers`` bench, ``hd3_static_dbc`` at the four
       corners)
   * - 3
     - No input common mode fitted both ends of the headroom: with the
       reference at 2 to 3 times the follower's density the bootstrapped gate
       fell below ground at ff_hot and ss_hot.
     - serious
     - Reference diode at the follower's density (200 uA into 60 um against
       0.9 mA into 280 um at tt), input common mode of 0.37 V, and the gate
       floor held as a row.
     - ``stress`` bench ``vgate_min_v`` at every corner
   * - 4
     - S5 as a lone PMOS cannot pass the reference node at ss_cold (near
       0.85 V), so Cb loses its charge.
     - serious
     - S5 is a transmission gate, and so are S7 and S1. Every switch is
       checked at both ends of the swing.
     - ``settle`` and ``stress`` benches at ss_cold, ``make switches``
   * - 5
     - The bootstrap's memory (gate overlaps charged to vdd minus the source
       in hold) moves the pedestal by about 0.27 mV after a full-scale step
       with a 50 um switch.
     - serious
     - The memory term joins the settling budget. Cb (10 pF), the switch's
       width (80 um) and tau2 were chosen together. The reference diode's
       recovery in hold turned out to be a second memory, and its current was
       doubled (design notes).
     - ``settle`` bench, both step directions, every corner
   * - 6
     - No CPU budget. About 2,150 whole-circuit cycles came close to the CI
       time limit.
     - serious
     - A budget of about 1,600 cycles with a table per bench, start-up folded
       into the stress run, mismatch samples as separate runs.
     - cycle and run-time table in the README
   * - 7
     - A node window of -0.3 V to vdd + 0.09 V did not imply the 1.98 V
       limit on terminal pairs.
     - moderate
     - The bound is on each terminal pair and the stress measurement reports
       pairs directly.
     - ``stress`` bench ``vmax_v`` and ``vgate_min_v``
   * - 8
     - Inputs beyond full scale were not tried. A pin at 0 V at ff_hot puts
       the gate below ground and up to 2.06 V across S3, S4 and S5.
     - moderate
     - The datasheet limits each pin to vss through vdd. Overdrive runs are
       made outside CI.
     - ``make overdrive`` (``overdrive`` bench of ``benches/crossings.toml``
       at ff_hot and ss_high_hot, extracted core), recorded in the design
       notes
   * - 9
     - "Valid 1 ns after clk falls" was false, because the well return moves
       the held value for about 1 ns at ss_cold.
     - moderate
     - The function bench times the phase chain to a settled well, which is
       longest at ss_hot (4.20 ns), so t_valid is 4.5 ns. The bench compares
       the held value at t_valid with the end of hold.
     - ``function`` bench ``valid_error_mv`` and ``t_chain_ns`` at every
       corner (project rows ``output_valid`` and ``phase_chain``)
   * - 10
     - Drawn cells were not tied to the extracted rows, so rows could pass on
       schematics after the layout landed.
     - moderate
     - Each drawn cell gets its layout key, and a configuration of kind analog
       judges DRC, LVS and extraction.
     - ``signoff run signoff/vanth_core.toml`` (DRC, LVS, extraction and
       core_sfdr at five corners), and ``signoff run signoff/vanth.toml``,
       whose every row runs on the extracted core in both halves
   * - 11
     - The switch, bootstrap and well buffer would be drawn, extracted and
       checked as separate cells, so the wires between them (src beside out
       for tens of microns) and wells at different potentials placed too
       close would be in no simulation and no check.
     - serious
     - One parent cell places and routes the three drawn cells, and DRC, LVS
       and extraction run on that parent, whose netlist serves both halves.
       Estimated loads stay only on wires to undrawn blocks. Until then the
       half carries an estimated src-to-out coupling of 0.5 fF.
     - ``layout/vanth_core.tcl`` draws vanth_core as one cell, checked by
       ``signoff run signoff/vanth_core.toml``. Its extracted netlist serves
       both halves in ``signoff run signoff/vanth.toml``
   * - 12
     - Device voltage at every 1.89 V corner: 2.003 V at ff 1.89 V 125 C and
       at ff 1.89 V -40 C, 1.996 V at ss 1.89 V 125 C, as S4 and S6 turn off
       and lift the floating gate node and boot_hi about 0.11 V over vdd.
     - serious
     - The track latch waits for a copy of S4 to turn off, hld_b rises in two
       steps so that S4 and S6 drain their charge to vdd, and trk_b leads trk.
       The falling edge of hld_b is unchanged (design notes, device voltage
       at 1.89 V).
     - ``stress`` bench ``vmax_v`` at all five corners, and at ss_high_hot in
       ``make crossings``
   * - 13
     - The gate went below ground at fast and cold (-9.4 mV at
       ff 1.89 V -40 C), and no corner in CI covered it.
     - serious
     - ff_cold is a fifth corner. The dip came in the first track after the
       supply ramp, not from S3 at the sampling instant, and the bias's vbp
       branch now settles in time (design notes, gate floor at ff_cold).
     - ``stress`` bench ``vgate_min_v`` at all five corners
   * - 14
     - The well buffer's loop probe, a 0 V source inside the cell, cannot be
       drawn, and a loop closed inside the drawn core leaves no break in the
       extracted netlist.
     - serious
     - buf and sense are separate ports of vanth_core, joined in the half.
       The stability bench builds the half and probes between the two ports.
     - ``stability`` bench at all five corners on the extracted core
   * - 15
     - Benches lose inner nodes once the core is extracted, because signoff
       renames inner nets only for instances written in the deck itself.
     - moderate
     - gate, well, boot_hi and boot_lo are ports of vanth_core, labelled in
       its top cell. The noise and stability benches check that their Vboot
       tie reaches the core, and report no figure when it does not.
     - ``function``, ``stress``, ``noise`` and ``stability`` benches on the
       extracted core
   * - 16
     - A circuit fault planted inside the drawn core moves no figure, because
       every bench simulates the netlist extracted from the unchanged layout.
     - serious
     - The circuit fault swaps hld and hld_b on the half's core instance, in
       hand-written SPICE. The layout fault drops the via that ties the
       switch's well ring to the well net.
     - ``faults`` check of both configurations (function_typical, and lvs of
       vanth_core)
   * - 17
     - The model cannot agree within 3 dB if the follower's and the core's
       third harmonics add only in magnitude, because they partly cancel.
     - serious
     - The core's third harmonic is fitted as a phasor and the comparison runs
       with the model's noise off.
     - ``model`` bench ``sfdr_error_db`` at tt (model_agreement)
   * - 18
     - The planned model fault (a wider follower current source) moves the
       follower's third harmonic by about 3 dB and cannot fail its row.
     - moderate
     - The slip must cross the model's SFDR row with margin at tt, such as the
       follower's n-well tied to vdd.
     - finding 22, where that example failed too
   * - 19
     - CI installed Python packages into whichever python3 came first on
       PATH, and the system Python refuses pip.
     - moderate
     - The packages go into a venv under build/, and every test and post
       script runs from it.
     - ``.ci/run`` with an empty HOME and a minimal PATH
   * - 20
     - The switch's source and drain stripes couple src to out by 9.9 fF in
       the extracted core, so the held output follows the input in hold by
       0.39 mV at 1.25 MHz, against 0.12 mV.
     - serious
     - A drawn metal comb from each half's src to the other half's output
       matches that coupling, so it cancels in the differential output.
     - ``function`` bench ``valid_error_mv`` at all five corners on the
       extracted core
   * - 21
     - The core's third harmonic from a core bench that drives src through a
       linear resistor, added to the follower's static term as a phasor, gives
       -75.2 dBc at 9.6875 MHz and tt, against 78.35 dBc from the sfdr bench.
       The follower is static with a linear load, but not with the core's
       nonlinear load current.
     - serious
     - The model bench takes the core's term from both halves at 4.6875 and
       7.8125 MHz less the follower's static term, and the pedestal's static
       cubic from held against tracked values at five DC levels.
     - ``model`` bench ``sfdr_error_db`` at tt, at a tone outside the fit
   * - 22
     - The follower's n-well tied to vdd moves the model's SFDR only from 77.7
       to 74.4 dBc at tt, so the planned model fault cannot fail model_sfdr.
     - moderate
     - The planted fault is a slip of one digit in the width of the follower's
       current source, which gives 40.3 dBc.
     - ``model_sfdr`` with ``tests/faults/follower_source_width_slip.patch``
   * - 23
     - The drain buffer of the 5 V form, a PMOS drain follower whose gate is
       shifted down from the pin, needs that gate near -0.4 V at ff_hot with
       the pin at 0.12 V (src 0.585 V, drain 0.155 V).
     - serious
     - An NMOS sink under the follower's drain in a loop from src, with every
       node listed at the bottom of the swing at ff_hot and the top at
       ss_cold before sizing, and its stability and start-up on the
       follower's own bench.
     - ``followers`` bench rows drain_loop_stability and drain_startup at
       every corner, and the stress rows in high-frequency mode
   * - 24
     - Holding VSD lifts src in high-frequency mode by 40 to 70 mV at
       ss_cold, and a mode-dependent follower or reference current steps
       Vboot at each toggle.
     - serious
     - The follower's and the reference's currents are the same in both
       modes, and only the drain buffer and the clock generator's phase
       change with hf.
     - ``followers`` rows src_top_hf and source_margin_hf at ss_cold, and the
       mode_change row at every corner
   * - 25
     - Wider S3, S7 and S1 serve both modes, and three times the width of S3
       dumps three times its channel charge on the floating gate node.
     - serious
     - Extra width only where the idealised core bench showed a gain, as
       S7's PMOS fingers on their own phase trk_hf_b that open before trk_b
       and are off with hf low. Every locked row reruns with hf low.
     - every locked row in base mode, gate_floor_hf and core_sfdr
   * - 26
     - With only the macro listed in ``signoff/vanth.toml`` the drawn half
       closes the well buffer's loop and the model bench finds no block of
       its own.
     - serious
     - ``signoff/vanth.toml`` keeps the drawn leaves, and the macro gets its
       own configuration.
     - not built yet, the drawn macro comes after the high-frequency mode
   * - 27
     - The mode's rows add about 2,300 whole-circuit cycles to about 2,350.
     - moderate
     - 39.6875 and 9.6875 MHz at every corner, the band's two other tones at
       tt and ss_hot, longer sweeps as make targets, and the cycle table
       kept current.
     - the cycle table and the CI time in the README
   * - 28
     - A detector that compares two mirrors of one bias chain reads only
       vbp's lag, because their ratio is fixed by sizes at any current. It
       lets hf_on rise at about a third of the final current on a slow ramp,
       toggles the mode on a 1.71 to 1.89 V step, and the hf buffer drove
       hf_on high for the first 50 ns of every ramp.
     - serious
     - A power-on gate in the bias cell on an absolute condition, a supply
       detector with hysteresis on the resistor reference followed by a delay
       longer than the bias's settling, acting on the first and last stages
       of the hf buffer so that hf_on starts low.
     - ``stress`` bench in high-frequency mode at every corner
       (junction_forward_hf, hf_before_steps), and the ``por`` bench rows
       por_bias_share, por_toggles and por_trip_mismatch
   * - 29
     - The deep n-well diodes of the drain buffer break LVS and reach no
       simulation, because Magic extracts no p-well to deep n-well diode and
       signoff knows no model for them.
     - serious
     - The two junctions stay out of the LVS schematic, their voltages are
       bounded from the stress bench's node voltages in the datasheet's
       headroom table, and their capacitance is tried once in the drain
       loop's stability run.
     - not built yet, the follower is drawn with the macro
   * - 30
     - A solver and step study on SFDR alone cannot license every bench,
       because several rows have margins near the trapezoidal error on the
       input pole.
     - serious
     - Each bench's least-margin figure is studied at its worst corner and a
       setting is kept only where it moves that figure by less than a tenth
       of its margin.
     - ``make tolerance`` and its table in the design notes (solver and
       step study). Every studied deck runs at twice its former step, and
       all but stress, noise and followers with KLU. The model bench's own
       block decks were not studied and keep their settings
   * - 31
     - The 30-minute CI claim does not add up once the macro adds its
       extraction, leaf configurations and cycles.
     - moderate
     - The configurations run side by side with the macro's extraction
       first, one macro cycle is timed before the claim, and the README gives
       the measured time.
     - partly built. ``make test`` starts every configuration at once, the
       longest first, and the README gives the measured CI time and each
       bench's run time. The macro is not drawn yet, so its extraction and
       the timing of one macro cycle come with it.
   * - 32
     - No row judged device voltage, forward bias or the gate floor across an
       hf toggle, and earlier toggle studies had come within 15 mV of the
       forward-bias limit.
     - moderate
     - A mode-change stress bench toggles hf both ways, inside track and
       inside hold, under a full-scale tone, and the stress measurement
       judges it at the locked limits.
     - ``mode_stress`` rows mode_change_voltage, mode_change_forward and
       mode_change_gate_floor at every corner
   * - 33
     - A vdd ramp under 100 ns, or a clock restart after a pause, breaks the
       voltage or forward-bias row in whole-circuit runs. The output-valid
       figure named no tone.
     - moderate
     - Operating conditions require both, and Timing names the tone.
     - no bench
