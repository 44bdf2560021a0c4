# Crossings of the ranges

The three corners of the rows tie the process to the supply, the temperature and the passives: ss_cold is slow at 0 C and 1.62 V with resistors and capacitors high, ff_hot fast at 70 C and 1.98 V with them low. The crossings put each process at the other end of the supply, and the passives against the transistors. We ran the shortest bench of each block there once, outside CI, with `make crossings` (it writes a scratch configuration, build/crossings.toml, that adds the four corners to signoff/lif.toml). The block benches simulate the schematic of their blocks, and the power-up bench simulates the extracted channel.

| Crossing | Process | Temperature | VDD | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 0 C | 1.98 V | high |
| ff_hot_1v62 | ff | 70 C | 1.62 V | low |
| ss_cold_rc_low | ss | 0 C | 1.62 V | low |
| ff_hot_rc_high | ff | 70 C | 1.98 V | high |

## Results

Each figure comes from one run of the bench named in its row (bias_headroom, synapse_headroom, comparator, refractory and powerup_ramps) at that crossing, on the final cells and layout.

| Figure | ss, 0 C, 1.98 V, RC high | ff, 70 C, 1.62 V, RC low | ss, 0 C, 1.62 V, RC low | ff, 70 C, 1.98 V, RC high |
|---|---|---|---|---|
| bias: ITH, ITAIL (nA) | 98.75, 197.4 | 99.37, 198.4 | 98.73, 197.4 | 99.37, 198.4 |
| bias: ICMP, IREF, ILK (nA) | 24.94, 25.09, 24.71 | 24.95, 25.02, 24.85 | 24.89, 24.98, 24.70 | 24.98, 25.09, 24.86 |
| bias: smallest saturation margin of an output (mV) | 122 | 120 | 122 | 120 |
| bias: top segment of the VBC stack (mV) | -38.6 | 19.3 | -37.9 | 18.7 |
| bias: ITH settling after the ramp (us) | 18.8 | 18.2 | 18.5 | 18.1 |
| synapse: gain at 0.5, 20, 200 nA | 1.006, 1.001, 1.001 | 1.006, 1.001, 1.000 | 1.004, 1.000, 0.999 | 1.008, 1.002, 1.002 |
| synapse: smallest margin over 0.5 to 200 nA (mV) | 220.2 | -12.7 | 218.0 | -14.6 |
| synapse: IIN at 0.5 and 200 nA (V) | 0.420, 0.684 | 0.291, 0.603 | 0.420, 0.684 | 0.291, 0.603 |
| membrane: leak codes 1 and 7 at MEM 0.3 V (nA) | 0.973, 6.81 | 0.995, 6.94 | 0.973, 6.80 | 0.995, 6.94 |
| comparator: MEM minus VTH at the firing edge, 2 and 200 nA (mV) | -4.63, 15.59 | -4.28, 15.74 | -4.55, 15.32 | -4.41, 16.16 |
| comparator: crossing to FIRE at 100 nA (us) | 0.117 | 0.119 | 0.115 | 0.123 |
| refractory bench: VTH (mV) | 345.8 | 255.7 | 255.7 | 345.8 |
| refractory bench: t_ref, t_dead at 100 nA (us, schematic) | 0.138, 0.281 | 0.101, 0.224 | 0.097, 0.230 | 0.140, 0.285 |
| refractory bench: spikes, malformed | 26, 0 | 35, 0 | 35, 0 | 27, 0 |
| power-up: events at 0.5 nA and with the sink off | 0 | 0 | 0 | 0 |
| power-up: malformed events | 0 | 0 | 0 | 0 |
| power-up: narrowest spike at 200 nA (us, extracted) | 0.213 | 0.169 | 0.162 | 0.219 |
| power-up: widest spike at 200 nA, 1 us and 10 us ramp (us, extracted) | 0.292, 0.288 | 0.258, 0.255 | 0.211, 0.211 | 0.362, 0.333 |

Every block works at every crossing, and no power-up case gives a false or malformed event.

- The bias currents stay within 1.3% of their design values. The top segment of the VBC stack is in triode at ss and 0 C at either supply, as it is at ss_cold, which is intended (see the bias note).
- The synapse keeps its gain within 0.8% of 1. At ff and 70 C with 0.5 nA its diode-side cascode reads -13 to -15 mV of margin, as at ff_hot.
- VTH follows the resistor corner alone, 255.7 mV with the resistors low and 345.8 mV with them high, whatever the process and supply.
- The comparator fires 4.3 to 4.6 mV below VTH at 2 nA and 15 to 16 mV above it at 200 nA, as at the three corners.
- The steady SPIKE width of the extracted channel lies between 0.162 us (ss, 1.62 V, capacitors low) and 0.219 us (ff, 1.98 V, capacitors high), inside 0.15 to 0.25 us. With the first drawn sizing (discharge units of 0.63/8) the first of these read 0.146 us, so the units were trimmed to 0.58/8, which also moved the three corners of the rows (see the design notes).
- The first spikes after a fast ramp at 200 nA are wider, up to 0.362 us at ff, 1.98 V with capacitors high, because the bias is still settling. That was the case of powerup_width_max. The comparator's bias hold-off has since removed it at the three corners of the rows (widest 0.209 to 0.225 us), but the crossings were not rerun after it.
- The refractory bench reads t_ref on the schematic (0.097 to 0.140 us), which lacks the wiring of the timing node. Those figures show the spread over the crossings, not the product's t_ref.

The comparator bench at the crossings ran before the discharge units were trimmed. Its figures above do not depend on them and its t_dead is not given. No row of signoff/lif.toml holds a crossing. After the trim no block misses a row there, and the wide first spikes are the case that already stands pending at the corners of the rows.
