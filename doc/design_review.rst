Design review
=============

The plan of VANTH was reviewed before design work began. Each finding below
was worked through by hand from the specification and the plan, and each fix
was folded into the plan before the first circuit. The last column names the
bench or make target that now covers the case, and the configuration is
``signoff/vanth.toml`` unless stated. Finding 11 came later, from a second
reading of the plan and the specification with no simulation.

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
     - not run yet (``overdrive_runs`` in ``signoff/pending``)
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
     - not built yet (``drawn_core`` and ``analog_configuration`` in
       ``signoff/pending``)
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
     - not built yet (``drawn_core_parent`` in ``signoff/pending``)
