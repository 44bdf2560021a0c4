# lif_bias

## Design

Every current in the channel comes from the 100 nA that the chip's bias sink draws out of IBIAS. The pin is the drain and gate of a PMOS diode made of four units. Each unit is two 0.42/17 segments in series, which act as one 0.42/34 device, because the kit's pfet bins end at L = 20.2 um. At 25 nA a unit runs at gm/ID 7.7 and IC 15, so the mirror stays in strong inversion for matching. The outputs are copies of the same unit on the same gate line (VBP), each a separate instance.

| Port | Direction | Current (design) | Output stage |
|---|---|---|---|
| IBIAS | in | 100 nA drawn out | 4-unit PMOS diode, VBP |
| ITH | out | 100 nA | 4 units and a 12/1 cascode |
| ITAIL | out | 200 nA | 8 units, no cascode |
| ICMP | out | 25 nA | 1 unit, no cascode |
| IREF | out | 25 nA | 1 unit, no cascode |
| ILK | out | 25 nA | 1 unit and a 3/1 cascode |
| VBC | out | none | PMOS cascode gate line, unbypassed |
| VDD, VSS | supply | | |

The cascodes run at 8.3 nA/um (gm/ID about 18), deep in weak inversion, so their gate-source voltage stays well below the pfet threshold. VBC comes from its own 75 nA branch. One unit feeds 25 nA into an NMOS diode (0.5/8), and three copies of it sink 75 nA from VBC through a replica cascode (9/1, the same 8.3 nA/um) and a two-segment stack (0.42/34, IC 44) whose gate is VBC. The stack sets VDD - VBC, and because the replica matches the output cascodes, each cascoded mirror output is left with about the source-drain voltage of the stack. The stack's top segment sits at the edge of saturation at tt (-5 mV margin) and in triode at ss_cold (-38 mV). That is intended, since the stack only has to set VDD - VBC.

VBP is bypassed to VDD by the gate capacitance of the 21 units (about 2 pF once they are inverted) and by an 8 x 8 um MIM (XCBYP, about 0.13 pF, bottom plate on VDD). The MIM was cut from 12 x 12 um to meet the start-up time below.

The block draws 100 nA for the pin, 25 nA for the feed and 75 nA for the VBC branch, besides its outputs. That is 50 nA more than the 100 + 50 nA in the architecture's block table.

IREF is a single unit with no cascode, so it flows as soon as VBP is up, before VBC falls and opens the synapse (design review, finding 11). It reaches neither MEM nor VTH, and its supply step (0.36% at tt) only moves t_ref. ITAIL grew to eight units (200 nA) and ICMP shrank to one unit (25 nA) with the comparator's rework, which needs the tail for the MEM slope it must follow and uses ICMP only for its idle sink.

Matching, from the kit's threshold mismatch (see the Pelgrom note) and gm/ID 7.7:

| Output against the diode | Area a side (um2) | sigma(dVT) (mV) | sigma(dI/I) |
|---|---|---|---|
| ITH | 57 and 57 | 1.10 | 0.85% |
| ITAIL | 114 and 57 | 0.95 | 0.73% |
| ICMP, IREF, ILK | 14 and 57 | 1.73 | 1.3% |

These are hand figures. No Monte-Carlo run of the block was made.

## Saturation margin of a stacked unit

The bottom segment of every unit is in triode by design, so its own |VDS| - |VDSAT| is negative and means nothing. The bench reads the stack as one device: the sum of both segments' |VDS| minus the vdsat of one 0.42/34 device at the same VSG. A 0.42/34 device cannot be simulated here (L beyond the last bin), so the bottom segment's vdsat stands in for it. It has the stack's full VSG and no body bias, and a long-channel vdsat hardly depends on L. As a cross-check the bench also prints the top segment's own margin (`_top`), the condition under which the stack leaves saturation. The two agree within 10 mV at every corner, and the table gives both.

## Results

All figures come from benches/blocks/bias_headroom.sp on the schematic of the final block (`signoff sim signoff/lif.toml bias_headroom`, the three corners, no mismatch). The bench loads ITH with 3 MOhm to VSS, holds ITAIL 0.35 V below VDD (the least the comparator tail leaves at ss_cold), holds ICMP at VDD/2, and feeds IREF and ILK into NMOS diodes (2/4). The bias sink is 100 nA, turns on with the supply and cannot pull the pin below VSS.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ITH (nA) | 99.07 | 98.73 | 99.37 |
| ITAIL (nA) | 197.9 | 197.4 | 198.4 |
| ICMP (nA) | 24.94 | 24.89 | 24.98 |
| IREF (nA) | 25.04 | 24.98 | 25.09 |
| ILK (nA) | 24.78 | 24.70 | 24.86 |
| Block supply current (nA) | 571.5 | 569.0 | 573.4 |
| VDD - VBP at the IBIAS pin (V) | 1.137 | 1.168 | 1.077 |
| VBC (V) | 0.465 | 0.246 | 0.703 |
| VDD - VBC (V) | 1.335 | 1.374 | 1.277 |
| ITH mirror margin, stack / top (mV) | 152.6 / 144.8 | 123.1 / 113.8 | 179.5 / 171.8 |
| ILK mirror margin, stack / top (mV) | 173.4 / 165.6 | 142.1 / 132.8 | 204.1 / 196.4 |
| IREF mirror margin, stack / top (mV) | 1090 / 1082 | 863 / 854 | 1322 / 1314 |
| ITAIL margin at VSD 0.35 V, stack / top (mV) | 126.0 / 118.2 | 121.6 / 112.3 | 120.0 / 112.4 |
| ICMP margin, stack / top (mV) | 676.0 / 668.1 | 581.6 / 572.2 | 760.0 / 752.3 |
| Smallest cascode margin (ILK) (mV) | 870.1 | 678.1 | 1065 |
| VBC sink margin (mV) | 390.9 | 175.7 | 622.3 |
| settle_ith_us | 17.43 | 18.82 | 17.52 |
| settle_vbc_us | 19.17 | 20.60 | 18.32 |
| IREF at half its final value (us) | 15.00 | 16.06 | 13.93 |
| VBC halfway down (us) | 16.44 | 17.66 | 15.13 |
| ITH step 1.62 to 1.98 V (%) | 0.014 | 0.025 | 0.008 |
| ILK step (%) | 0.014 | 0.022 | 0.009 |
| IREF step (%) | 0.36 | 0.45 | 0.27 |
| ICMP step (%) | 0.19 | 0.23 | 0.14 |

Every current is within 1.3% of its design value at tt. The smallest margin at ss_cold is 112.3 mV (ITAIL, top segment), against 100 mV, and the VBC sink keeps 175.7 mV against 150 mV. The ITAIL step is zero by construction, because the bench holds its source-drain voltage while it steps VDD. IREF reaches half its final value 1.2 to 1.6 us before VBC is halfway down at every corner.

The IBIAS pin sits 1.14 V below VDD at tt and 1.17 V at ss_cold. That is about 0.1 V closer to VDD than the 1.25 V the architecture quotes, which leaves the bias sink more room.

## Changes from the first cut

The first cut, run on the same bench, missed at ss_cold. Its ITH mirror kept 105.4 mV on the stack reading but only 96.2 mV on the top segment, and ITH took 21.81 us to settle. Its VBC sink kept 211.3 mV.

| Figure at ss_cold | First cut | Now |
|---|---|---|
| ITH mirror margin, stack / top (mV) | 105.4 / 96.2 | 123.1 / 113.8 |
| VBC sink margin (mV) | 211.3 | 175.7 |
| settle_ith_us | 21.81 | 18.82 |

The stack now runs at 6.1 uA per square instead of 4.8, which moves VBC down and gives the mirrors more room, and the sink devices run at half their former density, which lowers their vdsat to about 70 mV. As a result VBC sits at VDD - 1.335 V at tt (0.465 V) instead of VDD - 1.28 V (0.52 V), and the synapse sees that value.

## Start-up

The bench ramps VDD from 0 in 10 us and prints the last time ITH lies outside 5% of its final value (settle_ith_us), and the last time VBC lies more than 10 mV from its final value (settle_vbc_us). The final value is the mean of the last 50 points of a 60 us run.

The sequence is set by VBC. Until VBP is nearly up, the feed carries little current, so VBC stays near VDD and the cascoded outputs are cut off with their mirror units in deep triode. When VBC falls, the mirror drains drop by about 0.37 V and the channel charge of those units kicks VBP, which overshoots ITH by up to 15% at ss_cold and decays with C/gm of the diode (about 3 us). We shortened that phase by running the VBC branch at 75 nA and halving the cascode widths (less capacitance on VBC), and shrank XCBYP to 8 x 8 um.

Note that the bench loads VBC with only 5 fF. In the channel the synapse cascodes also hang on VBC, which slows its fall, so the channel's own startup row is the check that counts. The channel benches also put 0.5 pF from IBIAS to VSS, which speeds the start of the ramp.

## What was run and what was not

- Run: bias_headroom at tt, ss_cold and ff_hot on the final schematic, and the earlier cuts that led to it at the same corners. The channel benches, which include the block, ran on the extracted channel (see the README).
- Not run: a Monte-Carlo of the block alone, and margins across the synapse's 0.5 to 200 nA range (that is the synapse bench).
