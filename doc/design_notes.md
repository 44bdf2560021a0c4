# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Figures come from the schematic, at the corner and bench named.

## Bias mirror outputs at the knee

The first cut of lif_bias gave ITH = 94.2 nA instead of 100 nA (bias_headroom, tt). The VBC stack (one 1/12 PMOS over the cascode replica) put VBC at VDD - 1.08 V, and the wide cascodes need only 0.88 V of VSG, so the composite mirror devices (two 0.42/17 in series) were left with 0.20 V against a VDSAT of about 0.22 V. We made the stack two 0.42/20 devices in series (W/L 0.0105 instead of 0.083). VDD - VBC is now 1.28 V, and ITH reads 99.0 nA, IREF and ILK 24.8 nA, in the same run.

## Figures lost between runs in one deck

A `.meas` result lives in the plot of the run that made it, so a deck that runs several transients (transfer, ripple) lost the earlier figures, and a `let` that reads a vector of an earlier `op` failed with "no such vector". Each figure is now printed with `echo` straight after its measurement, and the bias bench reads the 1.62 V currents back from their plot by name (`op2.ith_low`).

## Power-up pulse from a starved gain stage

In the first cut of the comparator the gain stage pulled ICMP down when MEM rose above VTH. With no bias current during the supply ramp ICMP sat at VSS, so FIRE and SPIKE followed VDD up and the channel came out of the ramp in reset. The spike bench at tt counted that excursion as a malformed event, and its missing low base set the smallest swing to zero, so function_typical failed. We made the VTH side the diode of the mirror load, so the gain stage now pulls ICMP down while the channel is idle, and one inverter less turns ICMP into FIRE. With no bias current the chain now rests idle. The regeneration device stays where it was and doubles the pull-down while idle, which is positive feedback in the new sense. The spike bench at tt then met function_typical (100.1%).

An excursion still remains at the end of the ramp. The comparator fires once while MEM and VTH are both near VSS, and the refractory node is set before IREF is up, so it is not discharged and SPIKE stays high for 3.9 to 5.6 us. That pulse fails the rows function (at ff_hot), no_fire and the pulse rows, and it stays in signoff/pending. A fix has to make the idle state win while both inputs are near VSS, or keep the set off until IREF flows.

## Spikes cut short by integration ringing

After the change above, the spike bench at tt showed SPIKE widths from 26 to 190 ns, 6 of 17 of them shorter than 50 ns. FIRE and SPIKE rang by a few mV at a 15 ns period between spikes, which is the trapezoidal rule's ringing on the stiff refractory nodes. With `.option method=gear` in the channel benches the widths at tt are 113 to 144 ns, and at ff_hot two of 22 spikes still read 37 ns, which is not yet traced.

The remaining short spikes were numerical too. On the first-cut schematic at tt and 100 nA, a run with a 1 ns largest step gave no spike under 170 ns and 175.79 kHz, while the benches' 50 ns step gave spikes of 39 to 50 ns and 178.74 kHz. With reltol 1e-4 and trtol 1 the 50 ns run read 175.79 kHz and no spike under 168 ns, at 1.6 times the CPU time, and it agreed with the 1 ns run within 0.1% at ss_cold and ff_hot as well. Those options now stand in [spice] of signoff/lif.toml. The rebuilt refractory then showed a second effect. Its timer ramps linearly, which the step control cannot see, so the latch can flip up to one step late. At ff_hot and 100 nA the rate read 0.44% high with a 50 ns step, 0.04% with 20 ns and 0.004% with 5 ns against a 1 ns run. Every channel bench now caps its step near a thousandth of the period (5 ns at 100 nA, 20 ns at 20 nA, 200 ns at 2 nA).

## Set window of the refractory

The first cut set the refractory node only in a window of a few ns after FIRE rose, through a second PMOS switched by a delayed copy of FIRE. In the channel the window was often too short for the node to reach the NOR's trip point, and the pulse then lasted only as long as FIRE. FIRE now holds the node at VDD through one PMOS, so the ramp starts when the comparator lets go after the reset, and the delay chain was removed.

## VTH filter set by the kickback

Each reset pulls about 3.7 fC from VTH through the pair. The 0.5 mV limit per reset sets an 8 pF filter, which is larger than C_m and gives a time constant of 24 us at tt. It takes the area estimate to 0.0165 mm2 against the 0.01 mm2 budget, and it is in signoff/pending under area. Less pair gate area on the VTH side, or a cascode that isolates its gate from the tail, would cut the charge.

## VBC branch at 75 nA

At ss_cold the mirror outputs kept less than 100 mV with the 50 nA VBC branch, and ITH settled in 21.8 us. The branch now runs at 75 nA from a 25 nA feed, with narrower cascodes, so every saturated device keeps at least 112 mV at ss_cold and ITH settles in 18.1 us (bias_headroom). The block draws 200 nA besides its outputs, 50 nA more than the architecture's table, which the supply current (0.565 uA at tt) still leaves well inside the budget.

## Layout: taps against the gate contacts

The first bias rows failed Magic's licon.14 and licon.9 + psdm.5a, because the tap strip in each channel sat about 0.01 um from the poly contact heads of the row above. A tap must keep 0.19 um from a poly contact, and a p-tap 0.235 um. The tap now sits 0.40 um from the edge of the row's poly, and an ordinary bus 0.24 um, which also keeps it clear of the via on a gate rail (met1.2).

## Layout: a rerun drew every shape twice

A second run of the script gave thousands of DRC errors in a cell that had been clean. `load lif_bias -force` reads the .mag left by the previous run, so the new shapes and instances were drawn over the old ones. The script now deletes build/layout before it draws.

## Layout: dummy tie across the first gate

The first LVS of lif_bias reported IBIAS, VBC and VDD shorted. The metal1 strip that ties an end dummy's gate to its far contact was drawn towards the row instead of away from it, across the shared contact and onto the gate strip of the first active finger. The strip now runs from the far contact to the dummy's own gate only.

## Layout: MIM top plate tabs

The first C_m tabs failed met4.2 and left the four top plates open in LVS. The generator's metal4 covers only the MIM contact, which starts 0.2 um inside the MIM edge, so a tab ending on the MIM edge stopped 0.195 um short of the plate. The tabs now overlap the plate by 1 um.

## Layout: smaller slips

- The synapse n-well ended 0.09 um above its top tap (diff/tap.10). It now ends at the channel edge, 0.19 um beyond the tap.
- Two metal3 tracks at a 0.6 um pitch failed met3.2 at their via2 pads, which are 0.33 um tall. The tracks are 0.7 um apart.
- IBIAS was open at the channel pin, because the trunk stopped at its highest bus, below the block edge where the pin was drawn. The trunk now runs to the edge. The three-block top cell was matched against a scratch netlist of the three blocks to find it.
- A Tcl procedure named `port` hides Magic's own `port` command, which `port make` needs. The label procedure is called pin_label.

## Layout: wire loads and MIM parasitics in extraction

signoff refuses a schematic with ideal elements, so the blocks were matched against copies without their Cw_ lines. The extracted wiring is larger than those estimates on the long-finger gate lines (ILK 189 fF, pgate 65 fF, IBIAS 308 fF), mostly from the gate contact heads that run the whole finger length.

Magic extracts a lone 14 um MIM square as the device plus 18.0 fF between its own plates, because its metal4-over-metal3 overlap rule also counts the top-plate metal4 above the MIM. The four C_m squares therefore carry about 72 fF from MEM to VSS beside the devices, 4.5% of C_m. This was read from a Magic extraction of one generated square and from the membrane's extracted netlist. It has not been simulated.

## Refractory latch set at power-up

In the first cut the set PMOS of the refractory (2/0.15, its gate near VDD/2 while VDD was below the thresholds) outdrove the keeper, so the timing node rose with VDD and SPIKE followed the supply from about 0.3 V until IREF arrived (spike bench, ff_hot, 10 us ramp). We rebuilt the block as an armed one-shot whose latch is set and held only through a copy of the IREF diode. With no IREF the latch has no pull-down and cannot power up set. A version whose hold did not go through the IREF copy powered up set after a 1 ms ramp at ff_hot with the bias sink off, because the timing node then tracked VDD and the latch, bistable at low supply, fell the wrong way.

## Discharge mirror kicked by its own switching

Switching the four discharge units on and off, at their drains or at their sources, moved their channel charge onto the IREF line (40 to 80 mV) and onto the timing node. The discharge current then started at about twice its value and t_ref depended on the line capacitance, from 30 to 400 ns between unit sizes (one-shot scratch runs, tt). The units now conduct all the time and their 100 nA is steered to VDD between pulses, which costs 100 nA of supply current (power bench, tt: 0.671 uA against 0.565 uA).

## Charge sharing through the IREF enable

With a wide IREF enable below the FIRE switch, fire_b shared its charge with the enable's drain when FIRE rose and fell far enough to set the latch with no IREF. A comparator blip then gave a 5 us pulse (power-up scratch run, ss_cold, 1 us ramp at 200 nA). With the enable above the switch, its drain swung rail to rail and kicked the IREF line, which lengthened t_ref by 7%. The enable now sits at the bottom of the latch stack, 4 um wide.

## First spike after a fast ramp

At 200 nA the first spike after a 1 us ramp comes while IREF is still settling. With discharge units of 0.42/16 the larger gate area slowed the IREF line and the first spike read 0.287 us at tt and 0.319 us at ff_hot. With 0.42/8 it reads 0.211 and 0.224 us (powerup bench). The smaller units cost matching (6.6% sigma of t_ref in a 30-sample mismatch run at tt).

## Premature expiry at large time steps

The timer trips on a slow ramp, and with a 50 ns largest step the latch sometimes flips in one step before the timing node reaches the trip point. At ff_hot 2 of 9 spikes read 162 and 177 ns instead of 192.7 ns (scratch run of the spike bench, 250 us). A 5 ns step removes it. The refractory and power-up benches run with 1 ns and 2 ns steps. The channel benches still use 50 ns, which moves the rate at 20 nA by 0.1%.

## A one-shot can lock the channel

A one-shot that re-arms only when FIRE falls never fires again if FIRE stays high after a pulse, and MEM then runs up under a FIRE that never falls. FIRE now also holds MEM at VSS through a second reset NMOS while the timer is empty. At a crossing the timer is armed and that path is off.

## FIRE at the end of the supply ramp

In the spike bench at ff_hot (10 us ramp, 1 ns largest step) ICMP jumped to 1.41 V at 8.0 us and FIRE was high from 8.0 to 8.5 us. ICMP and ITAIL turn on together, but ICMP only had to charge a few fF while the tail had to charge the pair's gates and well with 100 nA, so for half a microsecond the gain stage had its load current and no input and read fire. A gain stage loaded by a bias current has this race whichever way the first stage is turned. We now pull the gain node up only with a copy of the VTH-side current of the first stage, and ICMP only feeds a small sink that holds the node at VSS. Before the tail carries current there is no pull-up at all. In scratch runs of the channel (1 ns largest step for the 1 us and 10 us ramps) at ff_hot, ss_cold and tt, with ramps of 1 us to 1 ms, 0.5 nA of input and the bias current, FIRE had no edge and stayed below 0.05 V once VDD was above 0.6 V. With 20 nA the first edge came 0.6 to 1.3 mV below VTH, inside the comparator's static offset, and with 200 nA it came with MEM more than 100 mV above a VTH that was still rising.

## Comparator too slow because its first stage saturated

Rerun in a scratch loop at tt with 100 nA into 1.6 pF, the first-cut comparator fired 0.75 us after the crossing, 45 mV above VTH, and the dead time was 0.88 us. Its mirror load forced the MEM side to carry no more than the VTH side, so while MEM was below VTH the MEM-side output was driven up against the tail and had to come back down by 0.4 V before the gain stage could react. An NMOS diode now takes the surplus of the MEM side, so that node moves by tens of mV around the crossing, and the eight copies of that diode pull the gain node. With a 200 nA tail the delay is about 0.14 us (comparator bench).

## Current comparison at the gain node mismatched

A faster variant compared four times the VTH-side current against four times the MEM-side current directly at the gain node, through three mirrors. It fired 0.10 to 0.12 us after the crossing, but a sensitivity run (a 5 mV gate step on each device in turn at tt, weighted by the kit's threshold mismatch) gave 8 to 13 mV of input offset, against 4 mV for the first cut. Each of the three mirrors reached the input in full. In the final stage only the mirror load does, and the clamp and pull-up mirrors only shift the small surplus at which the stage trips.

## Undriven nodes while VDD is below the thresholds

With the new gain stage FIRE still followed VDD up to 0.6 V during a 10 us ramp at ff_hot, and the gain node rose to 0.35 VDD. No device conducts at that supply, so each node sits where its capacitance puts it. FIRE is coupled to VDD through the PMOS gates of the refractory input, the PMOS diode of the pull-up lags VDD and turns its copy on, and idle is pulled down with the supply. Small MIMs now tie idle and the pull-up gate line to VDD and FIRE to VSS. FIRE then stays below 0.1 V in the 1 us and 10 us ramps. With ramps of 100 us and 1 ms at ff_hot it still reaches 0.27 V while VDD is near 0.3 V, where leakage rather than capacitance decides.

## Firing without bias current at ff_hot

With no bias current the bias line still charges slowly through the diode after the ramp, so at ff_hot the tail carries about 4 nA while ITH, which sits behind VBC, stays off. VTH is then near 0 V and MEM floats to about 13 mV, the comparator decides correctly on those inputs, and FIRE goes high 25 us after a 1 us ramp and stays high. It does not happen at tt or ss_cold. A leakage device on the gain node was tried and was too weak, and cost 17 ns of delay, so it was removed. The fix needs a signal that the bias has come up, and VBC is the natural one.

## Layout: ITAIL tap bus through the cascode well taps

The first LVS of lif_comparator found mem_drain and th_drain shorted to ITAIL. The cascode well taps sat on the tap track of the pair's well, left and right of the ITAIL tap, and the trunk stretched the ITAIL tap's metal1 along that track to the ITAIL trunk on the left, through the mem_drain tap. Both cascodes now sit right of the pair, so the ITAIL track runs out to the left over nothing but the pair's well.

## Layout: short gate contacts under the metal1 minimum area

Every 0.15 um finger failed met1.6 at the gate contact off the rail, whose metal1 from the generator is 0.29 x 0.23 um (0.067 um2 against 0.083). Drawing the finger with that contact left out (`botc 0`) moved the diffusion 0.18 um off the device origin, which the row code assumes is its centre. The unused contact's metal1 is now widened to 0.37 um along the row.

## Layout: vias of drops and rails meeting end to end

Two kinds of met2.2 errors came from vias 0.04 to 0.125 um apart in y. A drop to the lowest bus fed from above ends 0.04 um above a rail tap to the highest bus fed from below, and on a 0.42 um NMOS with a 0.15 um gate the rail via at the gate contact ends 0.125 um above the drop via at the centre of its drain, 0.22 um to the side. Split channels now leave 0.14 um more between their two groups of buses, and the rail vias of short gates have their metal2 pad along the row (0.26 um tall), which leaves 0.175 um.

## Layout: a rail to the tap crossing the whole channel

The leak device's gate is on VSS, so its rail went up to the VSS tap at the top of the channel and ran alongside every drop from the clamp row above (met2.2). Its gate is now tied to its source over the finger in metal1 and has no rail.

## Layout: smaller slips in the comparator and refractory

- The metal3 pads of the via stacks on the small MIMs' top plates were under the 0.24 um2 minimum (met3.6). Each stack has a 0.6 x 0.6 um metal3 pad.
- Magic exits with 0 when the layout script stops on an error, so `make layout` passed with nothing written. The target now checks that the GDS exists.
- With a pair of two 8 um fingers a side the comparator reached the FIRE crossing and the supply tracks under the slot, and LVS found FIRE shorted to VDD. The script now stops when the comparator grows below the slot.

## Layout: MIM self-coupling of C_TH

A Magic extraction of single generated squares gave 55.3 fF between the plates of a 25 um square, besides the device, for the same reason as the C_m squares above (18.0 fF at 14 um). The two C_TH squares therefore carry about 111 fF from ITH to VSS in the extracted channel, 4.4% of C_TH. This has not been simulated.

## Bench currents read through the displacement current

Once the fixture's sources no longer followed the ripple, the rippled run still read 103.85 nA of bias against 100.01 nA in the clean run (ripple bench, tt). The ammeter sat between the 0.5 pF of the source and the pin, so it carried the displacement current of every ripple edge, and a gear run does not integrate that current to the charge it moves (a scratch run read 3.12 pC for 3.0 pC). A monitor of the source's own current read 99.99 nA in both runs. The ammeters now sit before the capacitors, and the clean and rippled runs read 19.995 nA and 100.01 nA alike.


## t_ref doubled by the timing node's wiring

The first extraction of the drawn channel gave SPIKE widths of 0.280, 0.251 and 0.352 us at tt, ss_cold and ff_hot (rate bench at 20 nA), against 0.17 to 0.19 us on the schematic. The timing node ran through three routing channels and carried about 11 fF of wiring beside the 9.2 fF MIM and the device capacitance, so the node held about 25 fF. Besides, the trip point of the sense inverter was referred to VSS through its strong NMOS and fell to 0.51 V at ff_hot, which gave ff_hot the longest ramp. Redrawing the refractory with a shorter timing node alone brought tt to 0.258 us. The discharge units are now 0.63/8 against the 0.42/8 diode (150 nA in all). With that alone t_ref read 0.151, 0.179 and 0.225 us at ss_cold, tt and ff_hot. The sense inverter now has a strong PMOS stack (2 x 2/0.15) against a 0.42/1 NMOS, which puts the trip about 1 V below VDD at every corner. Extracted, t_ref then read 0.183, 0.166 and 0.184 us (rate bench), but 0.146 us at the crossing of ss, 0 C and 1.62 V with resistors and capacitors low, so the units were trimmed to 0.58/8 (138 nA). t_ref now reads 0.198, 0.184 and 0.195 us, and 0.162 us at that crossing. The steered current costs 38 nA more of supply than the first cut's.

## Power-up runt on the extracted channel

The extracted channel gave a runt of SPIKE (8 ns, 26% of VDD) 0.5 us into the 1 us supply ramps at tt and ss_cold, which the schematic did not show. The refractory was redrawn with the nets that idle low and those that idle high in separate groups of buses, and with small MIMs tying qb, spike_b and fire_b to VDD. The powerup bench on the extracted channel then shows no malformed event at any corner. Which of the two changes removed the runt was not separated.

## Wide spikes while the bias settles

After a 1 us supply ramp at 200 nA the first spikes were wider than the later ones: 0.277 against 0.197 us at tt, and 0.334 against 0.194 us at ff_hot (power-up bench, extracted). A bias sink that turns on after the supply, as when a channel of the array is enabled, made it worse. In a scratch run of the extracted channel at ff_hot (1 us ramp, 200 nA, sink on at 60 us) FIRE rose at 68.2 us with VTH at 5 mV and the IREF line at 0.431 V against 0.534 V settled, and the first three spikes lasted 0.912, 0.342 and 0.275 us.

The cause is the IBIAS line. It carries about 2.4 pF of PMOS gates. A fast ramp, or a sink that is still off, leaves it about 0.66 V below VDD, and the 100 nA sink then needs 10 to 12 us to pull it down to its operating point. The comparator fires as soon as its tail carries a few nA, while IREF, and with it the discharge of the refractory's timer, is still at 20 to 40% of its final value. No change inside the refractory helps, because every current of the channel comes from that line.

We now hold the comparator off until the bias has been up for a while. A unit copy of the ICMP diode (6 nA once settled) discharges hold, a node tied to VDD by a 4 x 4 um MIM, and an NMOS on hold keeps the gain node at VSS until hold is down. The MIM carries hold up with the supply, so the hold-off is in force before any bias flows. The copy integrates the bias current, so the hold-off ends about 7 us of full ICMP after the bias starts to flow, whatever the order of supply and sink. ICMP and IREF are single units on the same gate line and rise together. A FIRE that is due meanwhile comes at the end of the hold-off, with IREF within a few % of its settled value, and starts a whole pulse. The power-up bench now also turns the sink on 40 us after a 1 us ramp, at 200 nA and at 20 nA. In the table below the figures before the hold-off come from the CI run of commit b386177 (tt and ss_cold) and from a run of the power-up bench on commit c9f7a33, with the 2 GOhm sink (ff_hot). The others come from `signoff sim signoff/lif.toml powerup` at each corner on this work's cells and layout.

| Widest spike (us), power-up bench, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 us ramp, 200 nA, before the hold-off | 0.277 | 0.235 | 0.332 |
| 1 us ramp, 200 nA, with the hold-off | 0.225 | 0.209 | 0.219 |
| sink on at 40 us, 200 nA | 0.225 | 0.209 | 0.219 |
| sink on at 40 us, 20 nA | 0.211 | 0.184 | 0.202 |
| steady spikes | 0.195 | 0.182 | 0.192 |

Two other places for the hold-off were tried first, on the schematic at ff_hot with the sink on at 40 us. A NOR on the refractory's FIRE input, fed by a 5 x 5 um MIM and a 0.42/16 copy of the IREF diode, gave a first spike of 0.127 us against 0.116 us steady, but the refractory has no room in its rows for a 16 um copy. A NOR on FIRE inside the comparator gave 0.137 against 0.117 us, but its three more nets in the comparator's channels pushed the rows 4.8 um down into the tracks under them. The single NMOS on the gain node needs one more net. With a 3 x 3 um MIM the first spike at ff_hot read 0.229 us (scratch run of the extracted channel, sink on at 40 us), so the MIM is 4 x 4 um.

With the hold-off and the redrawn gain node the ripple row at tt reads 0.176% against 0.069% before (ripple bench, 10 MHz), still far under 3%. hold is tied to VDD and follows each edge of the square wave, but its NMOS stays far below threshold, and the move was not traced further.

Note that once hold is down, only the off leakage of a minimum PMOS lifts it again when the bias goes away. A channel that is disabled and enabled again before hold has risen gets no hold-off. That time was not measured.

## Rows that moved by more than 2% from the schematic to the extracted channel

Both runs are `signoff run` of signoff/lif.toml on the same cells, once with the layout key (extracted, capacitance only) and once with it removed (schematic, no wire loads).

- rate_20n fell by 8.3, 7.4 and 9.5% at tt, ss_cold and ff_hot. MEM carries 112 fF of extracted capacitance, 7% of C_m, and 72 fF of it is Magic's count of the metal4 above each C_m square's own plates (see the layout note), so about two thirds of the shift may be an artefact of the extraction. The longer t_ref adds about 0.3%. The rest, up to 2% at ff_hot, was not traced.
- startup grew by 7.7% at every corner, as the first spikes follow the larger MEM capacitance.
- linearity grew from 0.89, 0.72 and 1.13% to 1.67, 1.38 and 2.10%. The dead time at 100 nA grows from 0.26 to 0.6 us (see the next note), of which the drawn refractory's longer t_ref is 0.08 us and the comparator's later firing the rest.
- supply_current grew by 4.2% at tt (0.821 to 0.856 uA), the wiring of the switching nets charged at each spike.
- mismatch fell from 0.0346 to 0.0289. Over 30 samples the sigma has a standard error of about 13%, so the two runs differ by about 1.4 standard errors. It was not traced further.
- powerup_width_min and powerup_width_max follow t_ref, which the schematic's timing node lacks the wiring for (0.12 against 0.20 us at tt).
- ripple_10mhz, ripple_1mhz and supply_step are all below 0.21% in both runs. Their moves, up to 0.15 points either way, were not traced.

## Firing delay on the extracted channel

The spiking bench reads t_dead at 100 nA as 0.615 us on the extracted channel at tt, against 0.260 us for the same bench on the schematic, and 0.59 to 0.62 us at the three corners against the 0.3 us of the architecture. The time from the crossing to FIRE grows from 0.126 to 0.371 us, and MEM overshoots V_TH by 23.9 mV instead of 9.2 mV. The longer t_ref of the drawn refractory adds only 0.08 us of the difference. The doubled dead time is the likely cause of the linearity_stretch miss at ff_hot.

A scratch run of the rate deck at 50 nA and tt, with the comparator's inner nets probed on the extracted and on the schematic channel, found the slow net. The gain node integrates the small surplus of the pull-up over the clamp copies, and it rises at about 1.1 mV/ns after the crossing on the extracted channel against 5 mV/ns on the schematic. At the crossing it sits at 0.105 V instead of 0.369 V, and it reaches the trip of the first inverter (0.65 V) 286 ns after the crossing instead of 56 ns. Magic gives the gain node about 18 fF of wiring, 6.5 fF of it to idle, 3.5 fF to VSS and 2.5 fF to FIRE, beside a few fF of devices. The gain node's bus was later shortened and moved away from idle, which took only 0.03 us off (see the next note).

## Gain node redrawn, and three attempts at a 0.3 us dead time

Each attempt below was measured on the extracted channel, with the bias hold-off in place, by the 100 nA run of the spiking bench alone in a scratch configuration, at tt (and at ff_hot where given). The kept layout was measured by the spiking bench itself. The crossing to FIRE is at half VDD.

| Layout and cells | Gain node wiring (fF), of it to idle | Crossing to FIRE at 100 nA (us) | t_dead at 100 nA (us) |
|---|---|---|---|
| as drawn before | 18, 6.5 | 0.370 | 0.615 |
| 1: trunks in the order MEM, idle, FIRE, gain, pull_gate, XNINV1 and XNINV2 beside the trunks, the channel under the load row split | 17.5, 3.6 | 0.346 | 0.567 |
| 2: as 1 with sixteen clamp copies and the buses sorted away from idle | 20.1, 1.8 | 0.472 (ff_hot 0.468) | 0.695 (ff_hot 0.675) |
| 3: as 1 with the buses sorted away from idle, XNINV1 at 1.26/0.15 and XPINV1 at 0.42/1 for a lower trip | not extracted | 0.342 | 0.571 |
| kept: the layout of 3 with the first cut's inverters | 16.8, 1.8 | 0.338 (ss_cold 0.347, ff_hot 0.341) | 0.577 (ss_cold 0.587, ff_hot 0.548) |

Moving the gain node away from idle took out its Miller capacitance but bought only 0.024 us. The slow part is the clamp's gate line, mem_out, not the gain node. Near the crossing the clamp carries almost no current, so mem_out is a high-impedance node that the difference of the pair's currents must pull down before the copies let go of the gain node. With the pair at gm/ID 19 and 100 nA a side, that difference grows by about 0.12 nA per ns at 100 nA of input (62.5 mV/us on MEM), and mem_out carries about 30 fF (nine 0.42/0.5 gates and its wiring), so it takes about 0.2 us to fall by 0.1 V. Sixteen copies doubled that load and slowed the comparator, and a lower trip of the first inverter changed nothing, which confirms it.

Two ways out remain, and neither fits. Shorter clamp and copies (0.15 um) would cut mem_out's load to a third, but their threshold mismatch would raise the clamp's share of the input offset from 2.1 to about 3.6 mV and the rate sigma from about 2.9 to 3.1%, which the rate window under mismatch cannot spare (see the datasheet). A 400 nA tail would double the rate at which the difference grows, for about 0.25 uA of supply, but needs eight more bias units on the IBIAS line, whose gate load is already what slows the start-up. Besides, t_ref is 0.18 to 0.20 us extracted, so a 0.3 us dead time needs the crossing to FIRE under about 0.08 us, which is faster than the schematic's 0.13 us. The dead time at 100 nA therefore stays above 0.3 us. Its figures after the change, and the linearity they give, are in the datasheet.

## MIM plate count in the extraction, and the rate window

Magic counts the metal4 over metal3 inside each MIM square's own plates as a capacitor between the plates, 72.3 fF of the 112 fF that the extraction puts on MEM, which we take as an artefact, since the plates are the device that the kit's MIM model describes. `python3 -m lif.mimcap` extracts one generated square of each size, reads that count and takes it out of the extracted netlist, and `make nomim` simulates the rate bench on the result. At 20 nA the rate then reads 29.20 kHz at ss_cold and 49.16 kHz at ff_hot, against 28.14 and 46.95 kHz with the count (rate bench, final cells), so the count makes the extracted rate 3.6% and 4.5% low. The count on C_TH (110.6 fF) only slows VTH and does not move the rate.

The rate window has to hold the corners, the lost temperature coefficient of R_th and mismatch at once. The review's thirty samples put the corrected mean less three sigma at ss_cold at 24.3 kHz, with the count. Without it, and with the sigma of the review (2.99% and 2.76%), the estimate was about 25.0 kHz at ss_cold and 59.3 kHz at ff_hot, so we drew C_m as 13.95 um squares instead of 14 um (rates 0.65% higher). Thirty samples on those cells without the count (`make rate_mismatch` on the nomim configuration) then read sigma 2.51% and 2.53% and a corrected window of 25.78 to 59.50 kHz, which leaned the other way, so C_m went to 14.03 um (rates 1.1% lower). Thirty samples on the final cells read sigma 2.89% and 2.75% and a window of 24.94 to 58.69 kHz, 0.2% under 25 kHz at ss_cold. The two draws differ because the netlists differ, and their sigmas differ by about the 13% that thirty samples leave uncertain.

The ends of the window span a ratio of 2.31 to 2.35 in the two runs, against 2.4 allowed, so no choice of C_m or R_th leaves more than about 1% at each end, which is the sampling error of the bounds. Both runs together put the window at about 25.2 to 58.9 kHz on the final cells, and the first drawing's 14 um would have centred it best. The mean less three sigma at ss_cold therefore stays within the sampling error of 25 kHz whatever the centring. A bias sink referenced to a res_xhigh_po resistor takes the resistor's spread and tempco out of the window (refsink bench, datasheet), and a larger synapse or ITH area would lower the sigma. Neither was done here.

## No operating point for the whole channel

A .dc sweep of IIN on the extracted channel failed gmin and source stepping at every point, and ngspice fell back to a transient operating point each time, which is slow and leaves the state of the spike loop undefined. The pins bench reads the pin voltages from transients instead, with the input pin started at 0.75 V by .ic so that it settles within 1.5 ms at 0.5 nA. The leak and noise benches hold MEM with a source on the block schematics, where the operating point converges.

## Noise analysis of the blocks

- .noise stopped with a convergence failure while the input source had no AC value, and ran once it had one.
- With op plots before it, the first spectrum was not in a plot named noise1. Each noise run leaves its spectrum in the plot before the current one, so the bench reads it after `setplot previous`.
- The AC value of the input source then drove the AC run that reads C_m, which came out as 3.5e6 pF until that value was set to zero for it.
- The body of res_xhigh_po is silent in .noise. A 300 kOhm segment read 1.93 nV/rtHz at tt, which is the thermal noise of its two heads, against 70.5 nV/rtHz for an ideal 300 kOhm resistor. The jitter estimate adds kT/C_TH for R_th by hand.

## Model: leak read against the synapse's own current

The first leak run of the model bench read leg 1 as 0.80 nA at MEM = 0.08 V, against 0.95 nA on the schematic (scratch run of benches/model/leak.sp at tt, extracted channel). With IIN open the synapse still sources a current into MEM that falls as its floating diode lines discharge, about 0.24 nA at 27 us and 0.03 nA at 110 us, and the holding source read it as less leak. Each leg is now switched in between two windows of code 0, from 45 us on, and read against their current interpolated in 1/t. Leg 1 then reads 0.941 nA at 0.08 V and 0.975 nA at 0.20 V.

## Model: states below the charge tolerance

The first model scaled its internal states to 1 uA/V, so the charge of a 1 ns state was about 1e-15 C per volt, below ngspice's charge tolerance, and the step control did not follow their edges. In an onset run at tt (code 5, 5 ms, 1 us largest step) the firing state crept up near its fold and the latch flipped inside one accepted step, which gave a 0.3 ns runt of SPIKE at 52% of VDD. The states are now scaled to 1 A/V, and the latch is set by the restored level of the firing state. The model's rate at 20 nA moved by 0.03% at tt, and the onset and transfer runs at the three corners have shown no malformed spike since.
