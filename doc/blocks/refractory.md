# lif_refractory

## Design

The refractory block turns each rising edge of FIRE into one rail-to-rail SPIKE pulse of fixed width t_ref, and holds MEM at VSS for that time. It is a one-shot. Once set, it holds SPIKE until its own timer runs out, whatever FIRE does, and it re-arms only after FIRE has fallen.

| Port | Direction | Meaning |
|---|---|---|
| FIRE | in | from lif_comparator, high while MEM is above VTH |
| MEM | reset | membrane, pulled to VSS by the reset NMOS during the pulse |
| IREF | in | 25 nA from lif_bias into an NMOS diode |
| SPIKE | out | active-high pulse of width t_ref, drives the pin and the reset NMOS |
| VDD, VSS | supply | |

### Timer

The timing node idles at VDD. It carries the smallest MIM (2 x 2 um, 9.2 fF at tt), about 3 fF of device capacitance and, in the drawn channel, about 12 fF of wiring. When FIRE rises the precharge opens and the node ramps down on a fixed current of six times IREF (150 nA). An inverter with a strong PMOS stack (two 2/0.15 in series) against a weak NMOS (0.42/1) watches the node and trips about 1 V below VDD (0.68, 0.78 and 0.89 V at ss_cold, tt and ff_hot, extracted). Its output (expired) clears the latch and ends the pulse.

The trip point is referred to VDD through the PMOS threshold, so the ramp is 0.84 to 1.11 V long over the corners and the node (about 30 fF with the larger sense gates) falls at 4.9 to 5.3 V/us. An NMOS-referred trip point made the ramp grow with the supply and with the fast NMOS at ff_hot, and t_ref then moved by 40 to 50% over the corners once the wiring was added. The MIM alone no longer sets t_ref. The wiring is half of the node, so the schematic reads about 0.12 us and the extracted channel 0.18 to 0.20 us. The sizes were chosen on the extracted channel.

The four discharge units are 0.58/8 against the 0.42/8 IREF diode, 34.5 nA each. They conduct all the time, and two switches steer their 138 nA either into the timing node (during FIRE and the pulse) or to VDD through a third switch (between pulses). The units therefore stay in saturation, and neither the IREF line nor the timing node sees their channel charge move. The price is 138 nA of supply current that flows all the time.

Once the node passes the trip point, a flush path pulls it to VSS for as long as the pulse or FIRE lasts. The expiry is then one clean edge, and a FIRE that is still high cannot chatter the timer around its trip point. The flush opens when both are low, so it never fights the precharge.

### Latch

A latch (q, qb) holds SPIKE. qb is pulled low to set and to hold, always through a copy of the IREF diode at the bottom of its stack (4/0.15, 0.4 to 1 uA once IREF is up). The set also needs FIRE and the timer armed (expired low). Expired clears the latch through a PMOS on qb.

With no IREF the latch has no pull-down at all, so it cannot power up set, and a FIRE that comes before IREF waits. Once IREF flows it gives a whole pulse. The enable is kept at the bottom of the stack and 4 um wide. Wider, its drain takes enough charge from qb when FIRE turns on to set the latch with no IREF. Above the FIRE switch, its drain swings rail to rail and kicks the IREF line.

The set takes 1 to 4 ns from FIRE to SPIKE. The timer starts with FIRE, so the set delay shortens SPIKE slightly but does not add to the dead time.

### Membrane reset

The restored SPIKE output drives the reset NMOS on MEM (0.5/0.5), so MEM is released when SPIKE falls. A second reset NMOS in series with a switch on expired lets FIRE hold MEM at VSS while the timer is empty. At a crossing the timer is armed and this path is off. It matters only when FIRE outlasts the pulse. Without it, MEM would run up under a FIRE that never fell, and no further pulse could come because the timer re-arms only when FIRE falls.

### Power-up

The block reaches idle from the supply alone. With no IREF, qb has no pull-down and rises with VDD, so q and SPIKE stay low and the timing node charges to VDD through the precharge. When IREF arrives nothing changes until FIRE rises. Below about half of VDD all nodes run in weak inversion and SPIKE follows VDD partly, by at most 17% of VDD at ff_hot (at VDD near 0.5 V) and 0.09 V at ss_cold (at VDD 0.9 V). This was read from scratch runs of the block alone with an ideal IREF that turns on with the supply, and is below the 20% at which an event counts.

The latch is enabled by the IREF line, not by a logic signal, so a bias sink that is off but leaks can still set it. At ff_hot the leakage of the bias mirror puts 0.2 to 0.3 V on the IREF line, and a FIRE held high for a few microseconds then sets the latch. The comparator of the current main holds FIRE high for microseconds with no bias current, and that is where the false events with the sink off come from (see Results).

### Sizes and matching

| Device | Size (um) | Reason |
|---|---|---|
| IREF diode | 0.42/8 | 60 nA/um, gm/ID 20 |
| Discharge units, 4 | 0.58/8 each | 1.38 copies of the diode each, 138 nA in all, sets t_ref with the node capacitance |
| Timing MIM | 2 x 2 | smallest the generator draws |
| Sense PMOS | 2 x 2/0.15 in series | strong, puts the trip point about 1 V below VDD |
| Sense NMOS | 0.42/1 | weak, and slow enough that the crowbar current stays small |
| Latch enable | 4/0.15 | sets in 1 to 4 ns and takes little charge from qb |
| Ties on qb, fire_b | 2 x 2 MIM to VDD | carry the idle-high nets up with a fast supply ramp |
| Tie on spike_b | 4 x 4 MIM to VDD | as above, against the gates of the SPIKE output stage |
| Steering, flush and logic | 0.42/0.15 NMOS, 0.84/0.15 PMOS | minimum |
| Output inverter | 1/0.15 and 2/0.15 | drives inv_1, 20 fF and the reset gate |
| Reset NMOS | 0.5/0.5, two of them | about 10 ns on 1.6 pF, about 1 pA off at ff_hot |

By hand, the threshold mismatch of the diode is 2.9 mV (3.4 mV um times the narrow-width factor of 1.57 over the root of 3.4 um2) and that of the mean of the four units 1.2 mV, 3.2 mV together, or 6.3% of the discharge current at gm/ID 20. The sense inverter adds about 1%. A 30-sample mismatch run of the block was made on the first cut (6.6% sigma of t_ref) and has not been repeated on these sizes. The IREF unit in lif_bias adds about 1.3%.

## Results

The refractory bench simulates the schematic of the two blocks. The power-up bench and the channel benches simulate the extracted channel. Every figure comes from `signoff sim` or `signoff run` at tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V), one run per bench and corner, no mismatch, on the final cells and layout.

### Refractory bench

benches/blocks/refractory.sp connects lif_comparator and lif_refractory with ideal bias currents that turn on with the supply (ITH 100 nA, ITAIL 200 nA, ICMP 25 nA, IREF 25 nA), charges MEM with 100 nA into 1.6 pF, ramps VDD in 10 us through 1 Ohm and loads SPIKE with a kit inv_1 and 20 fF. It runs with a 1 ns largest step. Timing figures are taken on the first firing after 140 us, the pulse counts over the whole run after VDD reached 90%. The release of MEM is the ramp after the reset extrapolated back to the level at which MEM was held. The raw 10 mV crossing is given as well.

| Figure | tt | ss_cold | ff_hot | Design value |
|---|---|---|---|---|
| t_ref, SPIKE width at 50% (us) | 0.1204 | 0.1179 | 0.1164 | 0.15 to 0.25 extracted |
| Narrowest and widest spike (us) | 0.1203, 0.1205 | 0.1179, 0.1192 | 0.1162, 0.1164 |  |
| Crossing to SPIKE at 50% (us) | 0.1233 | 0.1294 | 0.1273 |  |
| t_dead, crossing to release of MEM (us) | 0.2439 | 0.2589 | 0.2606 | 0.3 |
| Crossing to MEM above 10 mV (us) | 0.4154 | 0.4153 | 0.4185 |  |
| Lowest MEM during the reset (mV) | -0.38 | -0.16 | -0.55 |  |
| VTH at the crossing (mV) | 300.8 | 345.8 | 255.7 |  |
| Period at 100 nA (us) | 5.166 | 5.896 | 4.437 |  |
| Reset NMOS off current at MEM near VTH (pA) | 0.057 | 0.004 | 1.298 |  |
| Events, whole spikes, malformed | 30, 30, 0 | 27, 27, 0 | 34, 34, 0 | 0 malformed |
| Smallest swing (% of VDD) | 100.0 | 97.4 | 100.0 |  |
| Mean VDD current of both blocks (nA) | 288.2 | 241.9 | 586.3 |  |

On the schematic t_ref reads about 0.12 us, because the timing node lacks the 12 fF of wiring of the drawn block. The sizes were set on the extracted channel, where the rate bench reads SPIKE widths of 0.198, 0.184 and 0.195 us at tt, ss_cold and ff_hot, and 0.162 us at the crossing of ss, 0 C and 1.62 V with resistors and capacitors low (see the crossings note). The comparator takes 0.12 to 0.13 us from the crossing to SPIKE, so t_dead meets its 0.3 us on the schematic, and on the extracted channel it is longer by the 0.08 us that t_ref gains there.

### Power-up bench

benches/blocks/powerup.sp ramps the supply of the whole channel (the fixture of the channel benches, extracted channel) and writes SPIKE and VDD for each case (`signoff sim signoff/lif.toml powerup_ramps`, about 12 min a corner). `python3 -m lif.post powerup` counts every excursion of SPIKE above 20% of VDD once VDD has reached half its final value, and judges each as the channel benches do (through 90% up, below 10% after, 50 ns to 2 us wide). Runs at 0.5 nA last 200 us past the ramp, about seven time constants of VTH at ss_cold. Runs with the sink off last 50 us past the ramp, and runs at 200 nA 40 us past the ramp, with a 2 ns largest step.

Entries are events and malformed events. At 200 nA the narrowest and widest spike follow, in us.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 nA, ramp 1 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 10 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 100 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 1 ms | 0, 0 | 0, 0 | 0, 0 |
| sink off, ramp 1 us | 0, 0 | 0, 0 | 0, 0 |
| sink off, ramp 10 us | 0, 0 | 0, 0 | 0, 0 |
| sink off, ramp 100 us | 0, 0 | 0, 0 | 0, 0 |
| sink off, ramp 1 ms | 0, 0 | 0, 0 | 0, 0 |
| 200 nA, ramp 1 us | 12, 0; 0.197, 0.277 | 9, 0; 0.183, 0.235 | 14, 0; 0.194, 0.334 |
| 200 nA, ramp 10 us | 13, 0; 0.197, 0.274 | 11, 0; 0.183, 0.235 | 17, 0; 0.194, 0.302 |

No case gives a false or malformed event. The table is that of the block before the bias hold-off in the comparator. At 200 nA the first spikes then came while the bias was still settling, and their width followed IREF at that moment. After a fast ramp the IBIAS line, with about 2.4 pF of PMOS gates, starts about 0.7 V below VDD and the 100 nA sink needs 10 to 12 us to pull it to its operating point. The first spike after a 1 us ramp was 0.277 us wide at tt and 0.334 us at ff_hot, against 0.197 and 0.194 us once settled. The comparator now holds FIRE off until the bias has been up for about 7 us of full ICMP (see the comparator note), and the power-up bench of the rows reads at most 0.225 us (see Channel benches). This bench (powerup_ramps) was not rerun after that change.

### Channel benches

From one `signoff sim signoff/lif.toml BENCH --corner CORNER` run of each bench on the extracted channel with the comparator's bias hold-off and the 14.03 um C_m squares:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spike | swing_pct | 100.2 | 100.6 | 100.1 |
| spike | first regular spike (us) | 77.8 | 90.0 | 65.7 |
| rate | f_khz at 20 nA | 35.91 | 28.14 | 46.95 |
| spike, rate, nofire | malformed | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| nofire, 70 C | spikes | 0 | 0 | 0 |
| powerup | malformed, false events | 0, 0 | 0, 0 | 0, 0 |
| powerup | narrowest, widest (us) | 0.195, 0.225 | 0.182, 0.209 | 0.192, 0.219 |
| powerup | widest with the sink on at 40 us, 200 nA and 20 nA (us) | 0.225, 0.211 | 0.209, 0.184 | 0.219, 0.202 |
| power | idd_ua | 0.848 | not run | not run |

### Time step

This study was made on the first cut of the one-shot, before the channel benches moved to gear integration with a step cap near a thousandth of the period. The timer trips on a slow ramp that the step control does not see coming. With a 50 ns largest step, 2 of 9 spikes in a 250 us scratch run of the spike bench at ff_hot read 162 and 177 ns instead of 192.7 ns. The latch flips in one step before the node reaches the trip point. With 10 ns one spike in 9 is short, and with 5 ns or 2 ns all read 192.6 to 192.7 ns. The rate at 20 nA moves by 0.1% between 50 ns and 5 ns (47.348 and 47.300 kHz). At 100 nA a short spike shortens its period by up to about 0.6%. The power-up bench and the refractory bench use 2 ns and 1 ns for that reason.

## What was run and what was not

- Run: the refractory bench and the power-up bench at tt, ss_cold and ff_hot on the final cells, the full signoff run of the channel benches on the extracted channel, and the refractory and power-up benches at the crossings of the ranges (see the crossings note).
- Not run: a mismatch run of t_ref on the final sizes, and the power bench at ss_cold and ff_hot.
