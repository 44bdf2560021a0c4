Design review
=============

The plan of the channel was read against its requirements before any block was designed, by
working concrete cases through it at the worst corner. Each finding below names its failing case,
the fix taken into the plan and the test or run that covers it. A second reading of the plan added
the two cases S1 and S2. The first cut was then reviewed against its netlists and one rerun of the
spike bench, which gave findings 10 to 20. A reading of the datasheet against its own Temperature
section gave D1.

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
   * - S1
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
   * - S2
     - At VDD = 0 ideal sources pull the IBIAS pin to about -1.25 V and settle the input diode
       before the ramp, so the VBP bypass starts charged and the startup row reads low.
     - serious
     - The bench sources turn on with the supply and cannot drive their pin outside VSS to VDD. Every
       channel run starts from all nodes at 0 V (uic), so every capacitor starts discharged.
     - The channel fixture ``benches/lib/fixture.spice``, row ``startup``.
   * - 10
     - ff_hot, 20 nA, 10 us ramp: the refractory's set PMOS outdrives its keeper while VDD is below
       the thresholds, so the latch powers up set and SPIKE follows VDD until IREF arrives. One
       malformed pulse fails function, no_fire and the pulse rows.
     - serious
     - The refractory is an armed one-shot whose latch is set and held only through a copy of the
       IREF diode, so with no IREF it cannot be set. The comparator's gain node is pulled up only
       by a copy of its first-stage current, so it cannot read fire before the tail is biased.
     - Block bench ``benches/blocks/powerup.sp`` (bench ``powerup_ramps``: 1 us to 1 ms ramps, with
       and without bias, 0.5 and 200 nA); rows ``powerup_pulses``, ``powerup_quiet``,
       ``powerup_fast_pulses``, ``powerup_slow_quiet``, ``function``, ``no_fire``, ``pulses_*``.
   * - 11
     - ff_hot, 200 nA, 10 us ramp: the first spike comes when VBC falls, while IREF, cascoded behind
       the same VBC, is still charging, so SPIKE stays high for 2 to 3 us.
     - serious
     - IREF is a single PMOS output that flows before VBC falls, and the refractory latch cannot set
       before IREF flows.
     - ``benches/blocks/bias_headroom.sp`` (IREF at half value before VBC is halfway down, every
       corner); rows ``powerup_width_min`` and ``powerup_width_max`` (200 nA after a 1 us ramp).
   * - 12
     - The 8 pF filter was sized for 0.5 mV per reset, but the kickback charge returns while MEM
       ramps, so VTH at the crossing is what counts; 8 pF also left VTH unsettled in the transfer
       windows at ss_cold.
     - serious
     - C_TH sized by the spread of VTH at the crossing over 2 to 200 nA (at most 1 mV) and by start-up:
       two 25 um MIM squares, 2.5 pF. Transfer windows open after 7 R_th C_TH at ss_cold.
     - ``benches/blocks/kickback.sp`` (VTH at the firing edge at 2, 20, 100, 200 nA, R_th C_TH);
       rows ``linearity``, ``linearity_stretch``, ``startup``.
   * - 13
     - ff_hot, 100 nA: the dead time of the first cut is about 0.5 us against 0.3 us, and spreading
       the ITAIL and ICMP units would add wire load to ICMP.
     - serious
     - Comparator rework: a clamp keeps the first stage out of saturation, the tail grows to 200 nA;
       ITAIL, ICMP and IREF units sit in the bias rows next to the comparator.
     - ``benches/blocks/comparator.sp`` (MEM at the firing edge for 2 to 200 nA, t_dead at 100 nA);
       rows ``linearity`` and ``linearity_stretch`` on the extracted channel.
   * - 14
     - ff_hot: the crossing-to-reset time depends on the MEM slope, so a model with one constant
       dead time errs by 4 to 6% at 20 nA.
     - serious
     - The model's comparator gets a static offset and an integrating first stage, fitted at two
       slopes at each corner.
     - Row ``model_agreement`` (command bench ``model``, which fits the offset and the first-stage
       time constant at 20 and 100 nA at each corner and compares the rate at 20 nA).
   * - 15
     - ss_cold: the transfer runs at 2, 5 and 10 nA hold fewer than six spikes in their windows, so
       no linearity is printed there.
     - serious
     - Each transfer run lasts its opening time plus seven periods at ss_cold.
     - Row ``linearity`` at every corner (``benches/transfer.sp``).
   * - 16
     - Spikes of 27 to 48 ns, and a power-up pulse whose length moves with the largest time step.
     - minor
     - The short pulses were numerical. Gear integration with reltol 1e-4 and trtol 1, and a largest
       step near a thousandth of the period; the one-shot holds SPIKE until its own ramp ends.
     - Rows ``pulses_spike``, ``pulses_rate``, ``powerup_width_min``; the step study quoted in
       signoff/lif.toml.
   * - 17
     - C_TH of 8 pF as one 63 um square, beyond the generator's 30 um.
     - minor
     - C_TH is two separate 25 um squares.
     - DRC and LVS of the drawn channel (signoff/lif_channel.toml).
   * - 18
     - Rows under a MIM plate can use only li1, metal1 and metal2; ABBA halves need a diffusion
       break; not every bias unit shares the VBP gate line.
     - minor
     - Layout wires under the plates in li1 to metal2 only; the synapse halves are drawn as two rows
       each in ABBA over BAAB.
     - DRC and LVS of the drawn channel (signoff/lif_channel.toml).
   * - 19
     - The plan quoted a 50 nA VBC branch and the IBIAS pin 1.25 V below VDD.
     - minor
     - The branch runs at 75 nA and the pin sits 1.14 V below VDD at tt, as built.
     - ``benches/blocks/bias_headroom.sp`` (block current, VDD - VBP).
   * - 20
     - The bench sources scale with the supply and deliver 2.8% less on the low half of the ripple,
       so half the ripple figure came from the bench.
     - minor
     - The turn-on factor is whole from 1.2 V up, and the ammeters read before the source
       capacitors.
     - Rows ``ripple_10mhz`` and ``ripple_1mhz``, whose benches print the delivered input and bias
       currents of the clean and rippled runs.
   * - D1
     - Documents called linearity_stretch met at ff_hot on the simulated 1.96%, without the tempco
       of R_th.
     - minor
     - The documents call the row missed there (about 2.2%, hand).
     - Transfer bench at ff_hot and ``make tempco``.
