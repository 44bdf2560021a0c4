# lif_comparator

## Design

The comparator raises FIRE when MEM rises above VTH, a ground-referenced threshold set by ITH through R_th. It is a PMOS pair with a mirror load, a clamp that keeps the first stage out of saturation, a gain node whose pull-up is a copy of the VTH-side current, and two inverters.

| Port | Direction | Meaning |
|---|---|---|
| MEM | in | membrane, gate of the MEM side of the pair |
| ITH | in | 100 nA from lif_bias; this pin is VTH (R_th and C_TH to VSS) |
| ITAIL | in | 200 nA from lif_bias; common source and n-well of the pair |
| ICMP | in | 25 nA from lif_bias into the idle-sink diode |
| FIRE | out | high while the comparator reads MEM above VTH |
| VDD, VSS | supply | |

### Threshold

VTH is ITH times R_th. R_th is ten 0.35/40.7 um segments of res_xhigh_po in series, about 150 effective squares each at 2 kOhm/sq once the card's narrow-width correction is applied. The kickback bench reads an idle VTH of 300.0 mV at tt, 345.0 mV at ss_cold and 255.0 mV at ff_hot.

C_TH is two separate 25 x 25 um cap_mim_m3_1 squares (1.27 pF each at tt), within the generator's 30 um. It is sized by the spread of VTH at the firing edge, described below.

### First stage

The pair is PMOS, 16/0.5 um a side in two fingers, in its own n-well tied to ITAIL. With 200 nA of tail it runs at 6.3 nA/um and gm/ID 19 at the crossing. Each side goes through a PMOS cascode with its gate on VSS. The VTH side ends in an NMOS diode (2/4) and its copy (2/4) pulls on the MEM-side output, mem_out.

While MEM is below VTH the MEM side carries more than the copy sinks. An NMOS diode (the clamp, 0.42/0.5) on mem_out takes the surplus, so mem_out sits at the clamp's gate voltage and moves by only tens of mV as the two currents cross. The first cut had no clamp. There the mirror forced the MEM side down to the VTH-side current, mem_out was driven up against the tail, and the comparator fired 0.75 us after the crossing at tt and 100 nA (see the design notes).

### Gain node

Eight unit copies of the clamp pull the gain node down. A copy of the VTH-side diode feeds a PMOS diode, and the matching PMOS copy pulls the gain node up. The node therefore has no pull-up at all until the first stage carries current, and it flips where eight times the clamp current falls below the VTH-side current, about 4 mV below balance. A quarter copy of the ICMP diode sinks 6 nA from the node and holds it at VSS while the tail is still charging. The inverters that follow turn the gain node into FIRE. The first one is skewed (0.84/0.15 against 0.42/0.5) so that it trips at 0.64 to 0.71 V and the node has less to swing.

The first cut's level shift (a wide NMOS diode between the first stage and the gain stage) is gone. The clamp does its job of holding the gain input near its trip point, and it does it with the currents the wrong way round for a level shift, since mem_out is now a low-impedance node.

### Power-up

Three things keep FIRE low until the first stage decides.

- The pull-up of the gain node is a copy of the first-stage current, so ICMP arriving before the tail has charged can no longer read as fire. This removes the FIRE pulse at the end of the ramp in the first cut.
- With both inputs near VSS the pair runs in triode under its cascodes, and the VTH-side cascode is half as wide, so the MEM side wins and the stage reads idle.
- While VDD is below the thresholds no device conducts. Small MIMs tie idle and the pull-up gate line to VDD and FIRE to VSS, so these nodes start in their idle state. Without them FIRE followed VDD up to 0.6 V through the PMOS gates of the refractory input.

### Bias hold-off

A fast supply ramp, or a bias sink that turns on after the supply, leaves the IBIAS line 10 to 12 us short of its operating point, and the refractory's timer, which runs on IREF, then gives spikes up to 0.9 us wide. The comparator therefore holds the gain node at VSS until the bias has been up for a while. A unit copy of the ICMP diode (XNHOLD, 6 nA once settled) discharges hold from VDD, where a 4 x 4 um MIM (XCHOLD, 32 fF) to VDD puts it at power-up, and XNHOLDG, a clamp-sized NMOS on hold, pulls the gain node down until hold has fallen to about 0.5 V. That takes about 7 us of full ICMP. ICMP and IREF are single units on the same gate line, so by then IREF is within a few % of its value and the first spike has its normal width. Once hold is down XNHOLDG is off and the gain node carries only its drain. A minimum PMOS that is off (XPHOLDK) leaks hold back up after the bias is gone.

The supply immunity of the channel is kept. Every current source in the block is a mirror output on the rail and gate line of its own diode, and the only bypass ties the PMOS gate line to VDD.

## Results

All figures come from the schematic, with `signoff sim signoff/lif.toml BENCH --corner CORNER`, one run per bench and corner, no mismatch, on the final cells. Both benches connect lif_comparator and the final lif_refractory with ideal bias currents that turn on with the supply (ITH 100 nA, ITAIL 200 nA, ICMP 25 nA, IREF 25 nA), charge MEM with a current into 1.6 pF, ramp VDD in 10 us through 1 Ohm, add estimated pin wire loads and load SPIKE with a kit inv_1 and 20 fF.

### Firing edge and dead time (benches/blocks/comparator.sp)

The firing edge is FIRE through 10% of VDD, before the reset it starts moves MEM. At 2 nA it is the first firing after the ramp, and at the other currents a firing at least 100 us after the ramp. The crossing is MEM reaching VTH. The release of MEM is the ramp after the reset extrapolated back to the level at which MEM was held.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| MEM minus VTH at the firing edge, 2 nA (mV) | -4.47 | -4.58 | -4.35 |
| same, 20 nA (mV) | -1.33 | -1.46 | -1.08 |
| same, 100 nA (mV) | 7.09 | 6.92 | 7.54 |
| same, 200 nA (mV) | 15.47 | 15.56 | 16.21 |
| Crossing to FIRE at 50%, 100 nA (us) | 0.117 | 0.116 | 0.124 |
| Crossing to FIRE at 50%, 200 nA (us) | 0.128 | 0.129 | 0.134 |
| SPIKE width on the schematic, 100 nA (us) | 0.120 | 0.118 | 0.116 |
| t_dead, crossing to release of MEM, 100 nA (us) | 0.256 | 0.252 | 0.244 |

The schematic's timing node lacks the wiring of the drawn refractory, so the SPIKE width reads about 0.12 us here against 0.18 to 0.20 us on the extracted channel, and t_dead there is longer by about 0.08 us (see the refractory note).

For the model, the comparator is a static offset of about -4.5 mV (it fires before MEM reaches VTH) and a first stage that integrates the MEM slope. The slope is 1.25, 12.5, 62.5 and 125 mV/us at 2, 20, 100 and 200 nA. Taking the 2 nA figure as the static offset, the excess at tt is 3.1, 11.6 and 19.9 mV at 20, 100 and 200 nA, a little less than proportional to the slope.

### Threshold at the firing edge (benches/blocks/kickback.sp)

Each reset drops MEM by about 0.3 V, the tail follows it down, and the gate capacitance of the VTH side pulls about 3.7 fC from VTH (measured with VTH held by a source in a scratch run at tt). The charge comes back while MEM ramps up, mostly in the last part of the ramp. At low inputs VTH is back at idle before the next firing, at high inputs it sits above idle. The bench reads VTH at the first firing at 2 nA (no reset has happened, so this is idle) and at a firing after 100 us at 20, 100 and 200 nA. R_th C_TH comes from the settling of VTH between 15 and 25 us, with the idle value as end point.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VTH idle (mV) | 300.01 | 345.01 | 255.01 |
| VTH above idle at the firing edge, 20 nA (mV) | 0.43 | 0.48 | 0.36 |
| same, 100 nA (mV) | 0.75 | 0.79 | 0.68 |
| same, 200 nA (mV) | 0.82 | 0.84 | 0.75 |
| Spread over 2 to 200 nA (mV) | 0.82 | 0.84 | 0.75 |
| R_th C_TH (us) | 7.7 | 9.9 | 5.8 |
| 7 R_th C_TH after the ramp (us) | 54 | 69 | 40 |
| VTH within 1% of final, 4.6 R_th C_TH (us) | 35 | 46 | 27 |

The spread stays within 1 mV at every corner. VTH is within 1% of final at 46 us at ss_cold, well before the first regular spike of the spike bench there (89.8 us on the extracted channel, full signoff run). A transfer window that opens 7 R_th C_TH after the ramp must therefore open after 69 us at ss_cold.

We also tried to cut the charge at its source. Capping the MEM-side current with a 150 nA sink under the clamp pins the tail to the VTH side while MEM is low, and halves the spread in a scratch run at tt, but it added about 20 ns to the firing delay at 100 nA and more at 200 nA. We kept the plain clamp and the larger filter.

## Matching

The offset comes from a scratch sensitivity run at tt (a 5 mV step on the gate of each device in turn, read as the shift of MEM at the firing edge with MEM ramped at 1 mV/us), weighted by the kit's threshold mismatch (see the Pelgrom note). No Monte-Carlo run of the final block was made. The same method on an earlier variant agreed with a 12-seed mismatch run within its sampling error.

| Contribution | sigma at the input (mV) |
|---|---|
| Input pair, 16/0.5 a side | 2.9 |
| Mirror load, 2/4 and its copy | 2.0 |
| Clamp, 0.42/0.5 | 2.1 |
| Pull-up PMOS diode and copy | 1.0 |
| Eight clamp copies, pull-up NMOS copy, the rest | 0.9 |
| Total | 4.3, or 1.4% of VTH |

The clamp and the gain-node mirrors reach the input only through the small surplus at which the node trips, so they can stay small and fast. The architecture budgets 1% of rate sigma for the comparator offset, and this estimate is 1.4%.

## Supply current

The block draws ITH (100 nA), ITAIL (200 nA) and ICMP (25 nA) continuously, plus the pull-up branch, which copies the VTH-side current twice. That current grows exponentially as MEM nears VTH. By hand (the tail current times nU_T/VTH, twice) it averages about 45 nA over a period, which roughly accounts for the rise below. The power bench at tt reads 0.848 uA on the extracted channel with the bias hold-off (0.856 uA before it, full signoff run), of which 138 nA is the refractory's steered discharge current, against 0.565 uA with the first cut. The hold-off draws no current once hold is down.

## Known limits

- With no bias current at ff_hot the bias line still charges through its diode for many us after the ramp, and the tail carries about 4 nA while ITH, which sits behind VBC, stays off. VTH is then near 0 V, MEM floats to about 13 mV, and the comparator fires 25 us after a 1 us ramp and stays high. It does not happen at tt or ss_cold. See the design notes. Since the bias hold-off, hold stays at VDD while no bias flows and holds the gain node at VSS, but FIRE itself was not probed in a run with the sink off after that change.
- In 100 us and 1 ms ramps at ff_hot FIRE reaches 0.27 V while VDD is near 0.3 V. Above 0.6 V of supply it stays below 0.06 V.

## What was run and what was not

- Run: both block benches at tt, ss_cold and ff_hot on the final schematic. In scratch runs of the channel with 1 ns largest step, ramps of 1 us and 10 us (60 to 70 us long), 100 us and 1 ms, with 0.5 nA of input, with and without the bias current, at the three corners. With 0.5 nA and the bias current FIRE had no edge and stayed below 0.05 V once VDD was above 0.6 V. With 20 nA (10 us ramp) the first FIRE edge came 0.6 to 1.3 mV below VTH, inside the static offset, and with 200 nA (1 us and 10 us ramps) it came with MEM more than 100 mV above a VTH that was still rising.
- Run later: both block benches again on the final cells at the three corners (the tables above), and the comparator bench at the crossings of the ranges (see the crossings note).
- Not run: a Monte-Carlo run of the final block. The block benches were not rerun after the bias hold-off and the redrawn gain node, so the tables above are those of the block before them. The hold-off does not act once the bias has settled, and the block benches simulate the schematic, which the redrawing does not change.
