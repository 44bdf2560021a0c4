Design review
=============

The plan of the channel was read against its requirements before any block was designed, by
working concrete cases through it at the worst corner. Each finding below names its failing case,
the fix taken into the plan and the test or run that covers it. A second reading of the plan added
the two cases at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, 100 nA: with the refractory node discharged by 25 nA and the reset NMOS driven from that
       slow node, MEM is held for about 0.7 us, so the dead time reaches 0.9 us and the stretch
       linearity row is lost.
     - serious
     - The discharge NMOS is mirrored from IREF at four times (100 nA, only during the pulse), the
       node carries at most the smallest MIM, and the restored SPIKE output drives the reset NMOS.
     - Block bench ``benches/blocks/refractory.sp`` (t_ref and t_dead at each corner), rows
       ``linearity`` and ``linearity_stretch``.
   * - 2
     - FIRE latched high at power-up: SPIKE follows the supply ramp and stays high, and a count of
       rising edges passes the startup and function rows.
     - serious
     - A spike counts only as a complete pulse (up through 90%, down through 10%, 50 ns to 2 us wide,
       after VDD reaches 90%). first_us is the first of five spikes whose periods agree within 10%.
     - Extractor tests ``test_stuck_high_gives_no_spike`` and
       ``test_lone_powerup_edge_gives_no_spike``, row ``startup``.
   * - 3
     - ss, 0 C, 1.62 V: a strong-inversion cascode over a strong-inversion mirror needs 1.64 V from
       VDD to VBC, so ITH sits at the knee and moves V_TH in the supply step.
     - serious
     - Mirror devices stay in strong inversion, cascodes are wide and run in weak to moderate
       inversion, and the VBC branch keeps 150 mV for its sink.
     - Block benches ``benches/blocks/bias_headroom.sp`` and ``benches/blocks/synapse_headroom.sp``
       at ss_cold and 1.62 V, row ``supply_step``.
   * - 4
     - ss_cold, 20 nA: with a bypass on the input line the input line, the synapse gate line and the
       membrane settle in turn, and the first regular spike comes after the row's time.
     - serious
     - No bypass on the synapse gate lines, VBC from an unbypassed 50 nA branch, 120 us start-up
       budget at ss_cold, startup row at 200 us.
     - Row ``startup`` at every corner (spike bench).
   * - 5
     - The lost temperature coefficient of res_xhigh_po was taken as -1.47e-3 /K. The card's
       expression gives -2.47e-3 /K at 2 kOhm/sq, so silicon runs 11% faster at 70 C.
     - minor
     - The datasheet uses the card's expression for its hand correction.
     - Block bench ``benches/blocks/res_tempco.sp`` at 0, 27 and 70 C.
   * - 6
     - A 1 GOhm source loses 0.2 nA of a 0.5 nA input into its own resistance, so no_fire tests about
       0.3 nA.
     - minor
     - 100 GOhm and 0.5 pF, and every bench prints the current delivered into each pin.
     - ``iin_na`` and ``ibias_na`` printed by the channel benches.
   * - 7
     - The reset drops MEM by 0.3 V and the pair's gate capacitance pulls charge from VTH, which a
       small filter carries into the next crossing.
     - minor
     - The VTH filter is sized so that VTH moves at most 0.5 mV per reset.
     - Block bench ``benches/blocks/kickback.sp`` (vth_step_mv), rows ``linearity``.
   * - 8
     - The comparator's 50 nA gain stage had no bias line.
     - minor
     - ICMP (50 nA) added to lif_bias and lif_comparator and to the current budget.
     - Row ``supply_current``.
   * - 9
     - The ripple argument held that an unbypassed PMOS gate line rectifies the square wave. The mean
       output of a mirror holds, because its diode sees the same waveform.
     - minor
     - The technique is kept as every current source being a mirror output on the rail and gate line
       of its diode, with VBP bypassed only to keep the instantaneous modulation small.
     - Rows ``ripple_10mhz`` and ``ripple_1mhz``.
   * - 10
     - The extractor drops malformed pulses: 40 ns pulses or a SPIKE stuck high at 0.5 nA give
       spikes = 0, a chatter glitch after each spike is not counted in the rate, and a runt pulse is
       left out of the smallest swing.
     - serious
     - Every excursion of SPIKE above 20% of VDD is an event. no_fire counts all events, rates count
       all events, the swing is the smallest over all events, and each bench prints the number of
       malformed events.
     - Extractor tests ``test_post_counts_short_pulses_in_nofire``,
       ``test_glitch_after_each_spike_doubles_the_rate``, ``test_short_swing_is_kept``. Own rows
       ``pulses_spike``, ``pulses_rate`` and ``pulses_nofire``.
   * - 11
     - At VDD = 0 ideal sources pull the IBIAS pin to about -1.25 V and settle the input diode
       before the ramp, so the VBP bypass starts charged and the startup row reads low.
     - serious
     - The bench sources turn on with the supply and cannot drive their pin outside VSS to VDD. Every
       channel run starts from all nodes at 0 V (uic), so every capacitor starts discharged.
     - The channel fixture ``benches/lib/fixture.spice``, row ``startup``.
