# Layout

The layout is drawn by one Magic Tcl script, layout/lif_channel.tcl, which places the kit's device generators (`magic::gencell`) and wires them by hand. `make layout` runs it in batch Magic and writes build/layout/lif_channel.mag and lif_channel.gds, with every block cell and generated device beside them. Nothing under build/ is committed. `make layout_png` also renders doc/plots/layout.png from the GDS with KLayout. Magic exits with 0 when the script stops on an error, so `make layout` fails when no GDS was written.

Every block is its own cell, named as its subcircuit, and the top cell lif_channel places the five blocks and holds the wiring between them. Every block is drawn to its subcircuit in cells/, and LVS matches each one against it.

![Layout of the channel](plots/layout.png)

## How a block is drawn

Every block is a stack of rows of generated MOS devices, with guard rings off and gate contacts on both sides of each finger.

- A row holds one or more devices with their fingers in line. Source and drain contacts go down in metal2 to metal1 buses in the channel below the row, and a metal1 rail along the upper gate contacts goes up to a bus in the channel above.
- Each channel starts with a tap strip that is also its supply bus: an n-tap on the well's net inside an n-well and a p-tap on VSS outside it. Every diffusion is within a few um of a tap.
- Buses end on metal2 trunks beside the rows. Block ports are labels on the trunk ends.
- End dummies are separate devices that share the end diffusion of their row. Gate, source and drain are all tied to the net of that diffusion, so LVS drops them and the schematics need no entry for them.
- Wide devices are drawn as fingers of the same length, which LVS merges.
- MIM squares have their bottom plate on metal3 and their top plate on metal4. Under a plate we wire only in li1, metal1 and metal2, and each plate leaves sideways or upwards through a via stack at least 1.34 um from the MIM layer.

Two more rules serve the short-channel logic of the comparator and the refractory.

- A gate of 0.15 um is drawn as a single finger, because the generator interleaves the gate contacts of several short fingers. A series pair keeps its inner node off the buses: the two fingers are joined by a metal1 link at the row centre (nets named `=...` in the script).
- A channel can be split, which gives a net fed from both sides one bus for each side, 0.14 um further apart than usual. The drops from above and the rails from below then never run alongside each other or meet end to end. The trunk joins the two buses.

## Blocks

Sizes are the bounding boxes of the block cells in build/layout, read in Magic. The areas are the figures of the LVS run in Checks.

| Block | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| lif_bias | 80.6 x 45.5 | 3666 | eleven rows of 0.42/17 PMOS units, the VBC sink row, the cascode row, VBP bypass MIM |
| lif_synapse | 100.4 x 20.9 | 2100 | two PMOS rows with their cascodes, two NMOS rows with the self-cascode tops |
| lif_membrane | 48.5 x 30.2 | 1462 | eight rows of leak units with the leg switches, C_m over them, ILK bypass MIM |
| lif_comparator | 78.3 x 76.0 | 5967 | rows of 23.7 x 29.0 um in the slot, R_th beside the bias, C_TH over the bias rows |
| lif_refractory | 23.1 x 37.1 | 855 | three rows of the IREF mirror, the timer row, one PMOS row, the logic row, the timing and tie MIMs |
| lif_channel | 103.4 x 104.1 | 10758 | the five blocks, the supply rails and the wiring between the blocks |

The comparator's bounding box spans C_TH and R_th, so its area counts part of the bias.

### lif_bias

The rows run from top to bottom as follows. Each PMOS row of two units shares its output diffusion in the middle and VDD at both ends, so the end dummies sit on VDD.

| Row | Units | Output |
|---|---|---|
| VBC sink (NMOS, outside the n-well) | XNSINK1 to 3, XNDIODE | VBC, vbn |
| 1 | ITH, ITH | th_mirror |
| 2 | diode, diode | IBIAS |
| 3 | ILK, feed | leak_mirror, vbn |
| 4 | diode, diode | IBIAS |
| 5 | ITH, ITH | th_mirror |
| 6 to 9 | ITAIL, ITAIL | ITAIL |
| 10 | the VBC stack, in the right half of the row | vbc_stack |
| 11 | ICMP and IREF, sharing VDD | ICMP, IREF |
| cascodes | XPTHC, XPLEAKC, XPVBCD | ITH, ILK, VBC |

The diode and ITH units are in common centroid about row 3 in both directions, and ILK sits in that centre row. The ITAIL, ICMP and IREF units fill the lowest rows, on the same VBP line and VDD, straight above the comparator and the refractory. Their outputs, and ITH, leave the bottom edge on short trunks at x = 79.1, 79.7, 80.3 and 80.9 in lif_channel. The 8 x 8 um VBP bypass sits over the left end of the rows with its bottom plate on VDD.

### lif_synapse

The PMOS rows are on top in one n-well and the NMOS rows below them. Each pair is drawn as ABBA over BAAB in two rows of four fingers, so each half is in common centroid and the halves cross. The rows are separate diffusions with their own end dummies, which are shorted to the drain they share. The self-cascode tops and the PMOS cascodes sit at the right end of their rows. The gate line of each pair (pgate, IIN) runs in the channel between its two rows.

### lif_membrane

The 32 leak units are drawn as eight rows of four on the ILK line, because one row of 32 units of 8 um would be 265 um long. The rows hold the diode, leg 2, leg 1 with two diode units, and leg 0 with three diode units, and the three leg switches sit at the right of the leg 0 row. C_m is four 14.03 um squares over the rows, and their bottom plates merge into one metal3 shield on VSS. The 5 x 5 um ILK bypass sits at the top right.

### lif_comparator

The rows stand in the slot right of the refractory, directly under the bias outputs. From top to bottom they are:

| Row | Devices | Wells |
|---|---|---|
| top | the input pair as ABBA ABBA, 8 fingers of 4/0.5 with 0.5 um end dummies on mem_drain; XPCASMEM as 2 fingers of 2/0.5; XPCASTH | three n-wells, tied to ITAIL, mem_drain and th_drain, 1.34 um apart |
| load | XNLOADO and XNLOADD sharing VSS, XNPULL | |
| clamp | XNINV1, XNINV2, then XNCLAMP and the eight gain copies in one diffusion | |
| sink | XNSINK, the ICMP diodes and XNHOLD in one diffusion, XNHOLDG | |
| PMOS | XPPULLD and XPPULL, XPINV1, XPINV2, XPHOLDK | VDD |

Each cascode's n-tap sits on the tap track of the pair's well, beside the ITAIL tap, and is tied to the source drop that passes over it. The cascodes are right of the pair, so the ITAIL tap track runs out to the left without crossing their taps. ITAIL, ICMP and ITH leave on trunks that run straight up into the bias pins above them, and FIRE and MEM leave on trunks at the left, next to the refractory.

The gain node is kept away from idle, which swings the other way and acted as Miller capacitance on it. The trunks at the left stand in the order MEM, idle, FIRE, gain, pull_gate, so the gain trunk runs beside FIRE, which moves with it. XNINV1 and XNINV2 stand at the left end of the clamp row, beside the trunks, so the gain rail from XNINV1's gate is short, and the channels under the load and the sink rows are split and their buses sorted so that no gain bus lies next to an idle bus. The hold trunk of the bias hold-off stands right of the VDD trunk, and its 4 x 4 um MIM (XCHOLD) lies over the rows above XCFIRE.

R_th stands beside the bias (x = 82.5 to 91.6): the ten 0.35/40.7 segments side by side at a 0.83 um pitch, with one dummy strip at each edge whose heads are both on VSS. ITH and the VSS end are at the bottom, ITH on the left. C_TH is two 25 um squares in one row over the bias rows (x = 21.7 to 75.7). Their bottom plates form one metal3 shield on VSS, which reaches the side lines of R_th on a metal3 spur, and their top plates join on a metal4 bar that drops to a metal3 ITH track at y = 58.0. That track ties C_TH, the ITH trunk and R_th. XCPULL, XCIDLE, XCFIRE and XCHOLD lie over the rows, each bottom plate on a metal3 spur to its trunk and each top plate leaving upwards on metal4.

The device sizes sit in one dictionary (`comparator`) at the head of the block, and the rows are built from it. A scratch copy with pair fingers of 4.5 um, load widths of 2.5 um, sink lengths of 2.5 um and six gain copies, all at once, came out DRC-clean and matched against a schematic changed to suit. The comparator grows downwards from under the bias, and the script stops with an error when it would reach the tracks below the slot (a pair of two 8 um fingers a side does).

### lif_refractory

The three rows of the IREF mirror are on top, right under the IREF track from the bias, so the IREF line stays short and no switching net runs beside it. They hold the diode with one unit, two units, and the latch enable (four 1 um fingers) with the last unit. The timer row (steering, flush and idle switches), the PMOS row in one n-well and the logic row (FIRE buffer, latch, SPIKE buffer, sense NMOS and the three reset devices in one diffusion) follow. The unit drains, the steering switches and the devices on the timing node stand at the right end of their rows, on short sink and timing trunks beside the 2 x 2 um timing MIM, while IREF and the logic trunks stand on the left. In the channels the buses of nets that idle low lie next to each other, apart from those that idle high, so that no idle-low net is lifted by its neighbours while the supply ramps up. XPOUT is two 1 um fingers. The inner nodes time_mid, latch_mid and the sense node are metal1 links. The tie MIMs on qb, spike_b and fire_b lie over the rows.

## Floorplan of the channel

Coordinates are in um in lif_channel, with the origin at the lower left of the blocks. VDD and VSS run up the left edge in metal2 at x = -0.5 and -1.2, and the leak pins leave at x = -2.5.

| Part | x | y |
|---|---|---|
| lif_synapse | 0.5 to 100.9 | 0.5 to 21.4 |
| lif_membrane | 0.5 to 49.0 | 25.4 to 55.6 |
| lif_bias | 0.5 to 81.1 | 58.6 to 104.1 |
| lif_refractory | 50.4 to 73.5 | 21.0 to 58.1 |
| lif_comparator rows | 76.3 to 100.0 | 27.8 to 56.8 |
| R_th | 82.5 to 91.6 | 58.9 to 103.7 |
| C_TH | 21.7 to 75.7 | 60.9 to 86.3 |

The wiring between the blocks:

- ITAIL, ICMP and ITH: the comparator's trunks overlap the bias pins.
- IREF: a metal2 drop from the bias pin to a metal3 track at y = 57.3, over the comparator's trunks, to the refractory's IREF trunk.
- FIRE: metal3 at y = 28.9 between the foot of the comparator's FIRE trunk and the refractory's.
- MEM: the metal3 track at y = 21.9 from the membrane trunk (x = 47.0) past the synapse output (x = 59.9) and the refractory's MEM trunk to the comparator's MEM trunk (x = 77.1).
- VBC runs down at x = 50.0 between the membrane and the refractory and crosses to the synapse at y = 22.6.
- VSS, VDD and SPIKE: metal3 tracks at y = 23.3, 24.0 and 24.7 in the gap under the membrane. The supply tracks run from the rails to the comparator, more than 1.34 um below C_m, and SPIKE runs from the refractory to its pin on the right edge.

## Ports of lif_channel

Every port is a label on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| IIN | metal2 | bottom edge, x = 98.9 |
| IBIAS | metal2 | top edge, x = 1.9 |
| LK0, LK1, LK2 | metal1 | left edge, y = 23.8, 24.3, 24.8 |
| SPIKE | metal3 | right edge, y = 24.7 |
| VDD, VSS | metal2 | top of the rails, x = -0.5 and -1.2 |

VSS is tied to the substrate by the p-taps of every block and by a p-tap in the top cell under the VSS rail at y = 22.4, which carries a VSS label. Every n-well has its own tap: VDD in the bias, synapse, comparator and refractory, and ITAIL, mem_drain and th_drain for the pair and the two cascodes.

## Checks

signoff/lif_channel.toml (kind analog) lists the five blocks and lif_channel with `layout = "build/layout/{cell}.mag"`, the rate row at 20 nA and the recorded area. `make ci` runs `make layout` and then this configuration.

| Check | Command | Result | Time |
|---|---|---|---|
| build | `make layout` | writes build/layout | 2 s |
| DRC, six cells | `signoff run signoff/lif_channel.toml --only drc,lvs` | pass, Magic full rules and the kit's KLayout deck on one thread | 15 s |
| LVS, six cells | as above | pass | 5 s |
| extraction | `signoff extract signoff/lif_channel.toml lif_channel` | writes build/extracted/lif_channel.spice | 4 s |
| plot | `make layout_png` | writes doc/plots/layout.png | 2 s |
| antenna | `make antenna` | no violation, Magic's antenna check on the whole channel | 2 s |

The planted fault tests/faults/untied_cascode_wells.patch leaves out the cuts that tie the two cascode well taps to their sources. signoff/lif_channel.toml applies it to a copy, rebuilds the layout and expects LVS to fail, which it does (two floating well nets). tests/faults/swapped_pair_inputs.patch swaps the pair's gates in both the comparator schematic and the script, and signoff/lif.toml expects the rows to catch it. Density rules were not run.

## Antennas

signoff checks no antenna rule, so `make antenna` runs Magic's own check (`antennacheck`, with the gate and metal ratios of the kit's tech file) on a copy of the layout in build/antenna/. It extracts the flattened channel with the local substrate, and the target fails unless the log build/antenna/antenna.log ends with `antenna violations: 0`. On the channel of this commit it reports no violation. The check did report 20 violations on a scratch cell with a 600 um metal1 strip on a lone 0.15 um gate, so it does judge the ratios. It stands in for a rule that signoff does not run and is listed in signoff/pending with a reason that starts with 'tool:'.

## Extracted wiring

Magic's capacitance (parasitics "c") of the extracted channel, from `signoff extract signoff/lif_channel.toml lif_channel` on this layout, summed over all neighbours of a net. The schematics no longer carry wire loads, and the column on the right gives the estimates they carried before the layout.

| Net | Extracted (fF) | Of which MIM self-coupling (fF) | Estimate in the schematic (fF) |
|---|---|---|---|
| MEM | 112 | 72 | 20 |
| ITH (VTH) | 140 | 111 | 5 |
| ICMP | 29 | | 3 |
| ITAIL | 58 | | 3 |
| IREF | 31 | | 3 |
| FIRE | 25 | 2 | 2, besides the 32 fF XCFIRE |
| timing node of the refractory | 11 | 0.5 | 1 |
| gain node | 17, of it 1.8 to idle (6.5 before the redrawing) | | 1 |
| mem_out | 14 | | 1 |
| hold | 10 | 1.7 | |
| mem_drain, th_drain | 11, 9 | | 1, 1 |
| VBC | 84 | | 5 |
| ILK | 190 | | 5 |

Magic extracts a lone MIM square as the device plus a capacitance between its own plates, because its metal4-over-metal3 overlap rule also counts the top-plate metal4 above the MIM. `python3 -m lif.mimcap` extracts one generated square of each size in the channel and reads that capacitance: 55.3 fF for 25 um, 18.1 fF for 14.03 um, 6.2 fF for 8 um, 2.6 fF for 5 um, 1.74 fF for 4 um and 0.51 fF for 2 um. The four C_m squares therefore carry 72.3 fF (4.5% of C_m) and the two C_TH squares 110.6 fF (4.4% of C_TH) beside the devices. `make nomim` takes this count out of the extracted netlist and simulates the rate without it (see the design notes). The rest of ITH, about 29 fF, is its wiring and gate load in the layout, which we have not broken down further.
