# Eight-channel array

## Readout

The readout, `lif_aer` in rtl/, turns every rising SPIKE edge of an enabled channel into one address event on a valid/ready bus clocked by CLK. Each channel has a 3-bit Gray counter clocked by its own SPIKE pin, so no event depends on CLK catching a 0.2 us pulse. Only one bit of the counter moves per spike, and spikes are at least t_dead apart, so a sample taken on CLK reads either the old count or the new one. Two flops bring each bit onto CLK. The CLK side (`lif_aer_core`) counts what arrived, serves the channels in round-robin order through one output register and raises OVERFLOW.

| Module | File | Contents |
|---|---|---|
| lif_aer | rtl/lif_aer.sv | top level: reset synchroniser, eight capture counters, synchronisers, core |
| lif_aer_capture | rtl/lif_aer_capture.sv | 3-bit Gray counter on the rising SPIKE edge, cleared by RST_N |
| lif_aer_sync | rtl/lif_aer_sync.sv | two-flop synchroniser, cleared by the synchronised reset |
| lif_aer_reset | rtl/lif_aer_reset.sv | reset synchroniser, asserted with RST_N and released on CLK |
| lif_aer_core | rtl/lif_aer_core.sv | event counts, arbiter, output register, OVERFLOW |

| Register | Width | Clock | Reset | Meaning |
|---|---|---|---|---|
| capture count, per channel | 3 | SPIKE | RST_N | Gray count of rising SPIKE edges |
| count synchroniser, per channel | 2 x 3 | CLK | synchronised | the count on CLK |
| EN synchroniser, per channel | 2 x 1 | CLK | synchronised | the enable on CLK |
| seen, per channel | 3 | CLK | synchronised | the synchronised count of the previous cycle |
| owed, per channel | 3 | CLK | synchronised | events counted and not yet loaded, saturating at 7 |
| first | 3 | CLK | synchronised | the channel that has the first claim on the next load |
| EV_VALID, EV_ADDR | 1 + 3 | CLK | synchronised | output register |
| OVERFLOW | 1 | CLK | synchronised | sticky, set when any owed count reaches 6 |
| reset synchroniser | 2 | CLK | RST_N | |

That makes 122 flops on CLK and 24 on the SPIKE pins (146 in the routed netlist).

### Events and the enable

Each cycle the core takes the difference between the synchronised count and `seen` as the channel's arrivals. Arrivals are added to `owed` only while the synchronised EN is high, so spikes of a disabled channel are dropped as they arrive, and enabling a channel never releases a backlog. Once counted, an event is owed and is sent even if EN falls before its turn. The arbiter serves every channel whose `owed` is not zero and loads the output register whenever it is empty or being taken. After a load, `first` moves to the channel after the one served.

We keep a binary count of owed events per channel in place of a Gray count of events sent. A sent count that follows the capture count while EN is low also drops the events still owed when EN falls, and under back-pressure those can be many cycles old. An arbiter that serves only enabled channels fails too. A variant of the core built that way held a disabled channel's owed events until the channel was enabled again, and the logic bench counted 3 late and 35 false events (see the design notes). The owed count costs three flops a channel more than a sent count (`seen` and `owed` against `sent`).

### Timing

| Step | CLK edges |
|---|---|
| synchroniser | 2 (3 if the first stage resolves late) |
| count into `owed` | 1 |
| one round of the arbiter, eight channels pending | up to 8 |
| total, SPIKE edge to EV_VALID with the bus moving | 11 in RTL, 12 with a late synchroniser |

The bus takes one event per cycle while EV_READY is high. A channel that is served waits at most eight loads for its next turn, so a backlog drains at one event per channel per round. At CLK of 1 MHz or more a channel gains at most two counts between samples (spikes are at least about 0.47 us apart), so an owed count passes 6 before the capture counter can wrap. OVERFLOW follows one cycle after a count of 6, and it stays high until reset. A stopped CLK, or one below 1 MHz, voids this.

EN and the counts pass through separate synchronisers, so a spike within three CLK cycles of an EN edge may be reported or dropped. The release of RST_N acts like an EN edge for every channel. RST_N clears the capture counters directly, so they are held while CLK is stopped. The release of RST_N has no relation to SPIKE, but from zero only bit 0 of a counter can move, so a spike during the release leaves a count of 0 or 1.

### Constraints

The flow's constraints are in flow/constraint.sdc, with CLK at 20 ns.

- Each SPIKE pin is a clock of its own (400 ns, 150 ns high), which bounds the spike spacing and width.
- The crossing from a capture flop to the first synchroniser stage has `set_max_delay 10 -ignore_clock_latency`. The Gray code needs no phase relation between the clocks, only a bound well under a CLK period. The crossing is excluded from hold repair with `set_false_path -hold`. No clock groups are set, because they would leave the crossing untimed.
- RST_N to the capture counters is a false path, for the reason given above. Its path to the reset synchroniser is timed as recovery and removal against CLK.
- The other inputs and the outputs have 4 ns of external delay against CLK.

### Least CLK without OVERFLOW

`make rtl-sweep` runs the logic bench's channel model (tt) with all eight channels at one input, enabled together behind a reset, so V_TH climbs from zero and the burst after an enable is included. EV_READY is held high. CLK steps down from 10 MHz by 0.1 MHz, each step runs 2 ms, and the figure is the least CLK above which no run raised OVERFLOW. Both sweeps reported no failure of the checker.

| Input | Least CLK, RTL and model at tt |
|---|---|
| 20 nA | 1.0 MHz (the lowest CLK tried, no OVERFLOW at any step) |
| 200 nA | 2.6 MHz |

At 200 nA the settled rate sets the figure. The model's channel fires at 314 kHz, so the eight channels need 2.5 M events/s, and the bus carries one event per cycle. The burst after an enable is absorbed by the depth of the counts. The sweep ran at tt alone. A faster corner needs a proportionally faster CLK, because the settled rate scales with the rate at 200 nA.

### Verification

**Logic bench** (`make rtl-sim`, benches/logic/lif_aer_tb.sv). A self-checking testbench in Icarus around a behavioural model of the eight channels at tt. The channel's period is C_m V_TH / (I - I_L) + t_dead with C_m = 1.73 pF (1.62 pF and its extracted wiring), V_TH = 0.297 V, I_L = 1 nA, t_dead = 0.6 us and t_ref = 0.19 us, which gives 36.2 kHz at 20 nA against the 36.1 kHz of the extracted channel. After an enable V_TH climbs from zero with a 7.6 us time constant (within 1% after 35 us), so a channel at 200 nA fires at up to about 1.6 MHz at first. The run is built from segments of 4000 CLK cycles, each with a CLK drawn from 1 to 10 MHz (log-uniform) and inputs from 0.5 to 200 nA (log-uniform, a fifth of the channels on one shared input). In 15% of the segments all eight channels are switched off and on at one instant with one input, so that they fire in the same cycle. EN toggles at random (mean 400 us high, 40 us low), and in 30% of the disabled spells the model keeps firing, which the pins do not ask for but which tests the mask. EV_READY follows a seeded random sequence with short stalls and, now and then, a stall of 20 to 200 cycles, and a fifth of the segments start with a reset, asserted and released at random times. The seed is fixed, and the run stops at the first segment end after 100,000 events.

The checker counts as failures every lost, false or misaddressed event, a latency over 12 CLK cycles, an OVERFLOW raised when no channel could have owed six events, and an OVERFLOW missing one cycle after six expected events had passed the synchroniser unserved. It accepts either outcome for a spike within three CLK cycles of an EN edge or of the release of RST_N, and it judges nothing from OVERFLOW until the next reset. Latency is counted in CLK edges at which the bus was moving (EV_READY high or EV_VALID low), from the later of the SPIKE edge and the last load of the same channel.

**Reset test** (benches/logic/lif_aer_reset_tb.sv). RST_N is asserted between clock edges at power-up, with spikes, EN and EV_READY moving, CLK stopped for five cycles and restarted, then released, run for 400 cycles, flooded until OVERFLOW is set, reset again mid-traffic and released. Every output bit is sampled every 7 ns from the first assertion, and every X or Z counts as an unknown output. EV_VALID and OVERFLOW must also read low while RST_N is held low.

**Proof** (`make formal`, formal/). SymbiYosys with ABC's PDR on `lif_aer_core`, with the synchronised counts and EN as free inputs. The counts start at zero in reset and step by at most two Gray codes a cycle. The harness keeps its own count of events owed from the inputs and the bus. Before OVERFLOW it proves that no event is put on the bus for a channel that owes none (no false or misaddressed event), and that a channel with an owed event gets it onto the bus within 8 moving edges from its first full cycle or from its last load (no lost event, and 2 + 1 + 8 = 11 edges from the SPIKE edge). It also proves that OVERFLOW rises only after an owed count of six and always then. A second task asks for 7 edges and must be refuted, which shows that the assumptions allow the worst case. The synchronisers, the capture counters and metastability are outside the proof.

**Planted fault.** tests/faults/stuck_arbiter_pointer.patch stops the round-robin pointer. Both logic_bench and formal_proof must fail with it, and both did in the faults run on 262ad9c (the proof fails on the latency property). Before the fault was chosen, seven variants of the core were run through the logic bench once each (scratch copies in build/, outside CI). Six failed it: the stuck pointer (89 failures), serving only enabled channels (38), OVERFLOW at 5 (26) and at 7 (18), channel 5 reported as 4 (22,487), and arrivals counted while disabled (2,492). The seventh kept EV_VALID high after OVERFLOW, which the bench does not judge, and passed.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | logic, RTL |
| events | 100,158 | logic, RTL |
| max_latency_cycles | 11 | logic, RTL |
| OVERFLOW events in the run (each followed by a reset) | 29 of 192 segments | logic, RTL |
| unknown_outputs | 0 of 30,779 samples | logic, reset test, RTL |
| reset_value_errors | 0 | logic, reset test, RTL |
| unproved | 0 | formal, RTL |
| bound_refuted | 1 | formal, RTL |

The logic and formal figures come from `signoff sim signoff/lif_array.toml logic --corner tt` and `... formal --corner tt` on commit db9da4a, and `signoff run signoff/lif_array.toml --only spec,faults` on 262ad9c gave the same.

### Flow

`make flow` (flow/run.sh) runs the kit's stock OpenROAD flow for sky130hd on flow/config.mk, with WORK_HOME in build/flow and NUM_CORES from the environment (default 2). Setup is repaired at ss_n40C_1v60 and hold at ff_100C_1v95 (CORNERS = slow fast), with 0.1 ns of hold margin. The script then times the routed design with OpenSTA at the four views below, each with its extracted parasitics (OpenRCX), propagated clocks and a 5% derate (early 0.95, late 1.05). It counts the router's DRC report, checks antennas and counts the cells, and it fails when any report is missing.

The figures come from the routed netlist, in `signoff sim signoff/lif_array.toml flow --corner tt` on commit 5ca8cd7. The same run on db9da4a and the rows of `signoff run signoff/lif_array.toml --only spec,faults` on 262ad9c gave the same figures.

| View | Worst setup slack | Worst hold slack |
|---|---|---|
| ss_n40C_1v60 | 6.127 ns | 0.169 ns |
| ss_100C_1v60 | 7.966 ns | 0.299 ns |
| ff_n40C_1v95 | 9.639 ns | 0.133 ns |
| ff_100C_1v95 | 9.628 ns | 0.156 ns |

| Figure | Value |
|---|---|
| drc_violations after routing | 0 |
| antenna_violations | 0 |
| check_setup warnings at the four views | 0 |
| cell_count (without taps, fill and decap) | 721 |
| core area | 12,876 um2 at 55% utilisation (die 13,893 um2) |

The worst setup path at the slow views runs from the round-robin pointer through the arbiter into an owed count. The worst hold figure is the removal check of the synchronised reset at an owed flop (0.133 ns at ff_n40C_1v95), and the worst data hold path is a stage of the EN synchroniser (0.200 ns). The area is about three times the 4,000 um2 first estimated, because the readout has 146 flops and the core's arithmetic adds about 500 gates (7,385 um2 of cells after synthesis).

### Power

The power comes from the same flow run, which simulates the routed netlist in Icarus with the kit's cell models (benches/logic/lif_aer_power_tb.sv). Eight spike trains at 36.1 kHz (20 nA at tt), spread in phase, with EN high and EV_READY high, run for 2 ms at each CLK, and OpenSTA reads the activity of every pin from the VCD (2530 pins annotated, none left out) at tt_025C_1v80 with the routed parasitics. The same runs check that the netlist gives one event per spike (581 at 1 MHz, 578 at 10 MHz). The clock's share is the power of a run with no spikes at all, so that only CLK moves, over the power with the spike trains.

| CLK | Total | Clock tree | CLK alone | Clock's share |
|---|---|---|---|---|
| 1 MHz | 9.75 uW (5.4 uA) | 3.63 uW | 8.50 uW | 87.2% |
| 10 MHz | 86.2 uW (47.9 uA) | 35.7 uW | 85.0 uW | 98.6% |

Nearly all the power is clocking. About 40 fJ a cycle goes into each flop on CLK (the sequential power of the run without spikes at 10 MHz, over 122 flops) and the tree adds about 3.6 pJ a cycle, so at 1 MHz the readout draws about 5.4 uA against about 7 uA for the eight channels and the splitter, and at 10 MHz about seven times as much. A slower CLK is the only large saving in this design. Clocking on events is left for later.

### Not run

- The logic bench and the reset test run on the RTL. The routed netlist ran only the power trains (no back-pressure, no EN toggles), with unit delays and no SDF.
- Metastability is not modelled in the RTL benches. The 12-cycle bound allows one cycle for it by argument.
- The flow's `make lvs` fails as installed and was not used. The GDS was not checked with KLayout's or Magic's DRC deck, only by the router's own check.
- The clock sweep ran at tt alone.

### Run times

User time of one run of each bench on this machine:

- logic 1.3 min, one thread,
- formal 1.1 min, its two tasks in parallel (0.75 min of wall time),
- flow 4.6 min at NUM_CORES = 2 (3.4 min of wall time),
- `make rtl-sweep` 3.2 min, one thread, outside CI.
