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

The timing node idles at VDD. It carries the smallest MIM (2 x 2 um, 9.2 fF at tt) and about 6 fF of devices and wiring. When FIRE rises the precharge opens and the node ramps down on a fixed current of four times IREF (100 nA). An inverter with a strong NMOS and a weak pull-up of three short PMOS in series watches the node and trips near 0.6 V. Its output (expired) clears the latch and ends the pulse.

The ramp spans VDD - 0.6 V and so grows with the supply, while the small MIM shrinks from ss_cold to ff_hot (11.2, 9.2 and 7.5 fF at ss_cold, tt and ff_hot). The two nearly cancel, and t_ref moves only 9% across the three corners. At the crossings of the ranges (fast at 1.62 V, slow at 1.98 V) they add instead. Those were not run.

The four discharge units are copies of the IREF diode (0.42/8 each, 60 nA/um, gm/ID 20). They conduct all the time, and two switches steer their 100 nA either into the timing node (during FIRE and the pulse) or to VDD through a third switch (between pulses). The units therefore stay in saturation, and neither the IREF line nor the timing node sees their channel charge move. The price is 100 nA of supply current that flows all the time.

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
| IREF diode and 4 units | 0.42/8 each | 60 nA/um, gm/ID 20; more area slows the IREF line, and the first pulse after a fast ramp grows with it |
| Timing MIM | 2 x 2 | smallest the generator draws |
| Sense NMOS | 1.4/0.15 | sets the trip point, and with it t_ref |
| Sense pull-up | 3 x 0.42/0.15 in series | weak, limits the crowbar current, and still pulls up at low supply |
| Latch enable | 4/0.15 | sets in 1 to 4 ns and takes little charge from qb |
| Steering, flush and logic | 0.42/0.15 NMOS, 0.84/0.15 PMOS | minimum |
| Output inverter | 1/0.15 and 2/0.15 | drives inv_1, 20 fF and the reset gate |
| Reset NMOS | 0.5/0.5, two of them | about 10 ns on 1.6 pF, about 1 pA off at ff_hot |

By hand, the threshold mismatch of the diode against the mean of the four units is 3.2 mV (3.4 mV um times the narrow-width factor of 1.57 over the root of 3.4 um2, and the root of 1.25 for diode and mean of four), or 6.4% of the discharge current at gm/ID 20. The sense NMOS adds about 1.3%. A fixed-seed run of 30 mismatch samples at tt gave a sigma of 6.6% of the mean t_ref, 0.160 to 0.204 us over the samples. That run used a scratch deck of the block alone with an ideal 25 nA IREF and two FIRE pulses, and is not kept. The IREF unit in lif_bias adds about 1.3% that it does not include.

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), with main's comparator, from `signoff sim` at tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V), one run per bench and corner, no mismatch.

### Refractory bench

benches/blocks/refractory.sp connects lif_comparator and lif_refractory with ideal bias currents that turn on with the supply (ITH and ITAIL 100 nA, ICMP 50 nA, IREF 25 nA), charges MEM with 100 nA into 1.6 pF, ramps VDD in 10 us through 1 Ohm and loads SPIKE with a kit inv_1 and 20 fF. It runs with a 1 ns largest step. Timing figures are taken on the first firing after 140 us, the pulse counts over the whole run after VDD reached 90%. The release of MEM is the ramp after the reset extrapolated back to the level at which MEM was held. The raw 10 mV crossing is given as well.

| Figure | tt | ss_cold | ff_hot | Design value |
|---|---|---|---|---|
| t_ref, SPIKE width at 50% (us) | 0.1824 | 0.1775 | 0.1933 | 0.15 to 0.25 |
| Narrowest and widest spike (us) | 0.1822, 0.1844 | 0.1773, 0.1776 | 0.1893, 0.1933 | 0.15 to 0.25 |
| Crossing to SPIKE at 50% (us) | 0.7519 | 0.7964 | 0.6973 | |
| t_dead, crossing to release of MEM (us) | 0.9033 | 0.9374 | 0.8873 | 0.3 |
| Crossing to MEM above 10 mV (us) | 1.0621 | 1.0895 | 1.0454 | |
| Lowest MEM during the reset (mV) | -0.20 | 0.06 | -1.02 | |
| VTH at the crossing (mV) | 299.0 | 340.6 | 254.9 | |
| Period at 100 nA (us) | 5.860 | 6.582 | 5.100 | |
| Reset NMOS off current at MEM 0.30 V (pA) | 0.057 | 0.004 | 1.30 | |
| Events, whole spikes, malformed | 30, 30, 0 | 28, 28, 0 | 33, 33, 0 | 0 malformed |
| Smallest swing (% of VDD) | 100 | 100 | 96.9 | |
| Mean VDD current of both blocks (nA) | 213.3 | 123.4 | 787.0 | |

The comparator takes 0.70 to 0.80 us from the crossing to SPIKE, so t_dead misses its 0.3 us at every corner. That share belongs to the comparator. The refractory's own share is t_ref, which sits near the low end of its window. The supply current at tt is about 100 nA above the first cut, which is the steered discharge current. The power bench reads 0.671 uA at tt (0.565 uA on the first cut), inside the 1.2 uA of the specification and above the 0.6 uA that the architecture budgets.

### Power-up bench

benches/blocks/powerup.sp ramps the supply of the whole channel (the fixture of the channel benches) and writes SPIKE and VDD for each case. `python3 -m lif.post powerup` counts every excursion of SPIKE above 20% of VDD once VDD has reached half its final value, and judges each as the channel benches do (through 90% up, below 10% after, 50 ns to 2 us wide). The bench is not part of signoff/lif.toml. Its figures here come from a scratch configuration that lists it with that post step, at a cost of 1.5 to 2 min of CPU a corner. Runs at 0.5 nA last 200 us past the ramp, about seven time constants of VTH at ss_cold. Runs with the sink off last 50 us past the ramp, and runs at 200 nA 40 us past the ramp, with a 2 ns largest step.

Entries are events and malformed events. At 200 nA the narrowest and widest spike follow, in us.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 nA, ramp 1 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 10 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 100 us | 0, 0 | 0, 0 | 0, 0 |
| 0.5 nA, ramp 1 ms | 0, 0 | 0, 0 | 0, 0 |
| sink off, ramp 1 us | 0, 0 | 0, 0 | 1, 0 (0.74 us wide) |
| sink off, ramp 10 us | 0, 0 | 0, 0 | 1, 0 (0.73 us wide) |
| sink off, ramp 100 us | 1, 1 (high from 145 us to the end) | 0, 0 | 1, 0 (0.96 us wide) |
| sink off, ramp 1 ms | 1, 1 (112 us wide) | 0, 0 | 0, 0 |
| 200 nA, ramp 1 us | 18, 0; 0.182, 0.211 | 16, 0; 0.178, 0.208 | 20, 0; 0.193, 0.224 |
| 200 nA, ramp 10 us | 20, 0; 0.176, 0.190 | 18, 0; 0.178, 0.201 | 22, 0; 0.158, 0.193 |

Every event with the sink off comes from the comparator. In each of them FIRE goes high with no bias current and stays high for microseconds (for example from 3.9 to 9.0 us after a 1 us ramp at ff_hot, with ICMP at VDD), and the leakage of the off sink has put 0.2 to 0.3 V on the IREF line, enough for the latch enable to set the latch. Once the comparator keeps FIRE low with no bias current these events go. On the refractory side, an enable that ignores a leaking IREF line would need a current comparator or a keeper on qb. A keeper gated by the IREF line was tried, and its channel charge kicked the line at every set and lengthened t_ref by 13 to 50%.

At 200 nA the first spike comes while the bias lines are still settling, so its width follows IREF at that moment. After a 1 us ramp IREF is still low, and the first spike is 16% wider than the later ones (0.224 against 0.193 us at ff_hot). After a 10 us ramp at ff_hot IREF overshoots, and the first two spikes are 18% narrower (0.158 against 0.193 us). Both come from the settling of lif_bias.

### Channel benches

The channel benches on this refractory and main's comparator, signoff sim, one corner at a time:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spike | swing_pct | 102.1 | 102.7 | 100.2 |
| spike | first_us | 72.0 | 82.1 | 61.5 |
| spike | events, malformed | 16, 0 | 12, 0 | 21, 0 |
| rate | f_khz | 36.03 | 28.24 | 47.32 |
| rate | malformed | 0 | 0 | 0 |
| nofire, 70 C | spikes, malformed | 0, 0 | 0, 0 | 0, 0 |
| nofire, 70 C | vmem_max_mv | 18.5 | 18.7 | 18.2 |
| powerup | malformed, false_events | 0, 0 | 0, 0 | 0, 1 |
| powerup | narrowest_us, widest_us | 0.182, 0.211 | 0.178, 0.208 | 0.193, 0.224 |
| power | idd_ua | 0.671 | not run | not run |

The powerup bench (benches/powerup.sp, rows powerup_pulses, powerup_quiet, powerup_width_min and powerup_width_max) runs the 1 us ramp at 200 nA, the 1 ms ramp at 0.5 nA and the 1 us ramp with the sink off, in 45 to 55 s of CPU a corner. Its one false event at ff_hot is the comparator event of the power-up bench above.

### Time step

The timer trips on a slow ramp that the step control does not see coming. With a 50 ns largest step, as in the spike and rate benches, 2 of 9 spikes in a 250 us scratch run of the spike bench at ff_hot read 162 and 177 ns instead of 192.7 ns (4 of 21 in the 500 us spike bench run above). The latch flips in one step before the node reaches the trip point. With 10 ns one spike in 9 is short, and with 5 ns or 2 ns all read 192.6 to 192.7 ns. The rate at 20 nA moves by 0.1% between 50 ns and 5 ns (47.348 and 47.300 kHz). At 100 nA a short spike shortens its period by up to about 0.6%. The power-up bench and the refractory bench use 2 ns and 1 ns for that reason.

## What was run and what was not

- Run: the refractory and power-up block benches and the spike, rate, nofire and powerup channel benches at tt, ss_cold and ff_hot, and the power bench at tt, on the final schematic. The 30-sample mismatch run at tt on a scratch deck.
- Not run: the transfer, ripple and vstep benches, the kickback bench, mismatch at the other corners, and the crossings of the ranges.
