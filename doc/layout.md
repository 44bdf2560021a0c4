# Layout

The layout is drawn by one Magic Tcl script, layout/lif_channel.tcl, which places the kit's device generators (`magic::gencell`) and wires them by hand. `make layout` runs it in batch Magic and writes build/layout/lif_channel.mag and lif_channel.gds, with every block cell and generated device beside them. Nothing under build/ is committed. `make layout_png` also renders doc/plots/layout.png from the GDS with KLayout.

This first cut draws lif_bias, lif_synapse and lif_membrane, each as its own cell named as its subcircuit, and the top cell lif_channel, which places them and holds the wiring between them. The comparator and the refractory stage are not drawn yet, and their place is kept free.

![Layout of the first cut](plots/layout.png)

## How a block is drawn

Every block is a stack of rows of generated MOS devices, with guard rings off and gate contacts on both sides of each finger.

- A row holds one or more devices with their fingers in line. Source and drain contacts go down in metal2 to metal1 buses in the channel below the row, and a metal1 rail along the upper gate contacts goes up to a bus in the channel above.
- Each channel starts with a tap strip that is also its supply bus: an n-tap on VDD inside the n-well and a p-tap on VSS outside it. Every diffusion is within a few um of a tap.
- Buses end on metal2 trunks beside the rows. Block ports are labels on the trunk ends.
- End dummies are separate 1 um devices that share the end diffusion of their row. Gate, source and drain are all tied to the net of that diffusion, so LVS drops them and the schematics need no entry for them.
- Wide devices are drawn as fingers of the same length, which LVS merges: the 8 um cascodes as 8 x 1 um (NMOS) or 4 x 2 um (PMOS), XPTHC as 4 x 3 um and XPVBCD as 3 x 3 um.
- MIM squares have their bottom plate on metal3 and their top plate on metal4. Under a plate we wire only in li1, metal1 and metal2, and each plate leaves sideways through a via stack at least 1.34 um from the MIM layer.

## Blocks

Sizes are the bounding boxes of the block cells in build/layout, read in Magic.

| Block | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| lif_bias | 80.6 x 40.2 | 3242 | nine rows of 0.42/17 PMOS pairs, the VBC sink row, the cascode row, VBP bypass MIM |
| lif_synapse | 100.4 x 20.9 | 2100 | two PMOS rows with their cascodes, two NMOS rows with the self-cascode tops |
| lif_membrane | 48.5 x 30.2 | 1462 | eight rows of leak units with the leg switches, C_m over them, ILK bypass MIM |
| lif_channel, first cut | 103.4 x 98.8 | 10214 | the three blocks, the supply rails and a free slot for the comparator and refractory |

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
| 6, 7 | ITAIL, ITAIL | ITAIL |
| 8 | ICMP, ICMP | ICMP |
| 9 | IREF and the VBC stack, sharing VDD | IREF, vbc_stack |
| cascodes | XPTHC, XPLEAKC, XPVBCD | ITH, ILK, VBC |

The diode and ITH units are in common centroid about row 3 in both directions, and ILK sits in that centre row. The ITAIL, ICMP and IREF units and the ITH cascode are in the lower rows, which face the comparator slot, and their outputs leave the bottom edge on short trunks. The 8 x 8 um VBP bypass sits over the left end of the rows with its bottom plate on VDD.

### lif_synapse

The PMOS rows are on top in one n-well and the NMOS rows below them. Each pair is drawn as ABBA over BAAB in two rows of four fingers, so each half is in common centroid and the halves cross. The rows are separate diffusions with their own end dummies, which are shorted to the drain they share. The self-cascode tops and the PMOS cascodes sit at the right end of their rows. The gate line of each pair (pgate, IIN) runs in the channel between its two rows: the upper row's rail runs along its lower gate contacts and the lower row's along its upper ones, and both drop onto one bus in the middle.

### lif_membrane

The 32 leak units are drawn as eight rows of four on the ILK line, because one row of 32 units of 8 um would be 265 um long. The rows hold the diode, leg 2, leg 1 with two diode units, and leg 0 with three diode units, and the three leg switches sit at the right of the leg 0 row. C_m is four 14 um squares over the rows, and their bottom plates merge into one metal3 shield on VSS. The 5 x 5 um ILK bypass sits at the top right.

## Floorplan of the channel

Coordinates are in um in lif_channel, with the origin at the lower left of the blocks. VDD and VSS run up the left edge in metal2 at x = -0.5 and -1.2, and the leak pins leave at x = -2.5.

| Part | x | y |
|---|---|---|
| lif_synapse | 0.5 to 100.9 | 0.5 to 21.4 |
| lif_membrane | 0.5 to 49.0 | 25.4 to 55.6 |
| lif_bias | 0.5 to 81.1 | 58.6 to 98.8 |
| free for the comparator and refractory | 51 to 100.9 | 25.4 to 58.6 |
| free beside the bias | 81.5 to 100.9 | 58.6 to 98.8 |

The comparator and the refractory stage go into the free slot right of the membrane.

- ITAIL, ICMP, IREF and ITH leave the bias bottom edge at x = 79.1, 79.7, 80.3 and 80.9 (y = 58.6), straight above the slot.
- MEM runs in metal3 at y = 21.9 from the synapse output (x = 59.9) to the membrane trunk (x = 47.0). The comparator and the reset device can tap it below the slot.
- VBC runs down at x = 50.0 between the membrane and the slot, and crosses to the synapse at y = 22.6.
- C_TH can go over the bias rows, whose metal3 and metal4 are free from x = 15 to 81. There it sits next to the slot, which keeps VTH short.

## Checks

Each block was checked with a scratch configuration of kind analog that lists the block alone, with `layout` set to its .mag and `mag_path` to build/layout. LVS ran against copies of the schematics without the estimated wire loads (the Cw_ lines), because signoff refuses ideal elements in a schematic it matches.

| Check | Command | Result | Time |
|---|---|---|---|
| build | `make layout` | writes build/layout | 0.8 s |
| lif_bias | `signoff run CONFIG --only drc,lvs` | DRC pass (Magic full rules and the KLayout deck), LVS pass | 6 s |
| lif_synapse | as above | DRC pass, LVS pass | 5 s |
| lif_membrane | as above | DRC pass, LVS pass | 7 s |
| lif_channel | `signoff run CONFIG --only drc` | DRC pass | 8 s |
| lif_channel wiring | `signoff extract CONFIG lif_channel` | match against a scratch netlist of the three blocks alone | 3 s |
| extraction | `signoff extract CONFIG CELL` | 1 to 3 s per block | |

The channel is not matched against cells/lif_channel.spice yet, since its comparator and refractory stage are not drawn. Density and antenna rules were not run.

## Extracted wiring

Magic's capacitance (parasitics "c") from `signoff extract` of the three-block top cell, summed over all neighbours of a net.

| Net | Extracted (fF) | Estimate in the schematic (fF) |
|---|---|---|
| MEM | 97 | 20 |
| VBC | 72 | 5 |
| ILK | 189 | 5 |
| pgate | 65 | 3 |
| ICMP (bias part) | 10 | 3 |
| ITH (bias part) | 9 | 5 |
| ITAIL (bias part) | 19 | 3 |
| IREF (bias part) | 16 | 3 |

Most of the gate-line load comes from the gate contact heads, which run the whole length of the long fingers on both sides. Of the 97 fF on MEM, about 72 fF is not wiring. Magic extracts a lone 14 um MIM square as the device plus 18.0 fF between its own plates, because its metal4-over-metal3 overlap rule also counts the top-plate metal4 above the MIM. The four C_m squares therefore extract about 4.5% above the model.
