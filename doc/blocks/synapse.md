# Synapse and membrane

## Synapse

The front-end current flows into an NMOS input diode on IIN. An identical NMOS copy pulls the diode side of a wide-swing cascoded PMOS mirror, and the output side of that mirror sources the same current into MEM. Both PMOS cascodes are gated by VBC from lif_bias, and the PMOS diode takes its gate from the drain of its cascode, so the two mirror devices see the same source-drain voltage at every input. The gate lines carry no bypass capacitor.

The NMOS diode and copy are each self-cascoded by a wide device on the same gate. Without it, the copy's drain sits at VDD - VSG (0.5 to 1.35 V) while the diode's sits at VGS (0.3 to 0.7 V), and the nfet's drain-induced barrier lowering makes the copy run high. A scratch trial without the top device, with the same bias and loads, read a gain of 1.054 at 2 nA at tt and 1.081 at ff_hot. The top device is 53 times wider (in W/L) than the four fingers below it, so it holds them near 4 UT of drain voltage and the input pin voltage hardly moves.

| Device | Instances | W/L (um) | Operating point | Reason |
|---|---|---|---|---|
| NMOS diode, copy | 4 fingers each | 0.75/20 | IC 0.004 to 1.5, gm/ID 22.9 at 20 nA | 60 um2, 1.4% pair sigma at 20 nA |
| NMOS self-cascode top | 1 each | 8/1 | 0.06 to 25 nA/sq, gm/ID 27 to 24 | W/L 53 times the fingers |
| PMOS diode, output | 4 fingers each | 2.3/11.5 | IC 0.005 to 1.8, gm/ID 17.3 at 20 nA | 106 um2, 1.4% pair sigma at 20 nA |
| PMOS cascodes | 1 each | 8/1 | 0.06 to 25 nA/um, gm/ID 27 to 17 | splits the headroom between 0.5 and 200 nA |

The matching areas follow Pelgrom's law with the kit's mismatch cards (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, for one device, so a pair differs by sqrt(2) times that) and the gm/ID of the project's tables at 20 nA. The pfet's gm/ID is only 17.3 /V at that density because of the shoulder in its curve, so 106 um2 already meets 1.5% per mirror. A 205 um2 PMOS was tried first and met the same aims. It was halved because its gate line slews from VDD down by about a volt at power-up, fed only by the input current.

## Membrane

C_m is four cap_mim_m3_1 of 14 x 14 um from MEM to VSS, 1.60 pF on the nominal card. The metal3 bottom plate faces the substrate and is tied to VSS, so the substrate capacitance does not load MEM.

ILK flows into an NMOS diode of 25 unit devices (0.5/8 um, 1 nA each at IC 0.02 and gm/ID 24.5). Its gate line is bypassed to VSS by a 5 x 5 um MIM. Each leg is 1, 2 or 4 of the same units in parallel, under an NMOS switch (0.42/1 um) gated by LK0, LK1 or LK2. One unit leg has a sigma of about 4% against the diode. The leg current falls by the factor 1 - exp(-V/UT) near ground and rises slowly with MEM through the same barrier lowering, so it changes by about 3.5% between MEM = 0.1 and 0.35 V.

## Results

All figures come from the schematic, in the bench benches/blocks/synapse_headroom.sp at the corners tt, ss_cold and ff_hot. The bench was run again on the final cells (`signoff sim signoff/lif.toml synapse_headroom`, each corner) and gave the same figures to the last digit shown. lif_bias supplies VBC and ILK, IIN is an ideal current source, MEM is held at 0.3 V, and the leak is read with its own MEM source. The margin is |VDS| - |VDSAT| of each saturated device in the stack (NMOS copy top, both PMOS mirror devices and both cascodes). The bottom finger of the NMOS copy is listed on its own, because it works at about 4 UT by design.

| Corner | IIN (nA) | Gain | Smallest margin (mV) | Device | Copy bottom finger (mV) | IIN pin (V) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 1.0057 | 123 | XPDCASC | 52 | 0.366 |
| tt | 2 | 1.0026 | 234 | XPDCASC | 55 | 0.423 |
| tt | 5 | 1.0018 | 315 | XPDCASC | 56 | 0.461 |
| tt | 20 | 1.0012 | 378 | XPDIODE1 | 52 | 0.523 |
| tt | 50 | 1.0010 | 329 | XPDIODE1 | 43 | 0.566 |
| tt | 100 | 1.0009 | 286 | XPDIODE1 | 33 | 0.603 |
| tt | 200 | 1.0006 | 235 | XPDIODE1 | 17 | 0.647 |
| ss_cold | 0.5 | 1.0036 | 225 | XPDCASC | 49 | 0.420 |
| ss_cold | 2 | 1.0014 | 335 | XPDCASC | 52 | 0.472 |
| ss_cold | 5 | 1.0009 | 415 | XPDIODE1 | 53 | 0.508 |
| ss_cold | 20 | 1.0003 | 356 | XPDIODE1 | 50 | 0.565 |
| ss_cold | 50 | 0.9999 | 308 | XPDIODE1 | 42 | 0.606 |
| ss_cold | 100 | 0.9995 | 266 | XPDIODE1 | 32 | 0.642 |
| ss_cold | 200 | 0.9988 | 218 | XPDIODE1 | 18 | 0.684 |
| ff_hot | 0.5 | 1.0079 | -15 | XPDCASC | 58 | 0.291 |
| ff_hot | 2 | 1.0036 | 91 | XPDCASC | 62 | 0.356 |
| ff_hot | 5 | 1.0026 | 174 | XPDCASC | 63 | 0.400 |
| ff_hot | 20 | 1.0020 | 312 | XPDCASC | 58 | 0.468 |
| ff_hot | 50 | 1.0019 | 356 | XPDIODE1 | 48 | 0.516 |
| ff_hot | 100 | 1.0021 | 311 | XPDIODE1 | 36 | 0.556 |
| ff_hot | 200 | 1.0023 | 258 | XPDIODE1 | 18 | 0.603 |

VBC read 0.465 V at tt, 0.246 V at ss_cold and 0.703 V at ff_hot, with the final lif_bias (75 nA VBC branch). Our aims were a gain within 2% of 1 from 2 to 100 nA and 100 mV of margin at ss_cold across 0.5 to 200 nA. Both hold, with at most 0.4% of gain error and 218 mV of margin. At ff_hot and 0.5 nA the diode-side cascode reads -15 mV. Its VSD is VDD - VBC less the VSG of the PMOS diode and of the cascode itself, and both VSG are smallest there, in deep weak inversion and hot. It works at the edge of saturation and the gain still reads 1.0079. Both cascodes were tried at 2/1 instead of 8/1 in a scratch run, and the reading moved only to -12 mV, so the 8/1 devices were kept. The margin budget of the architecture is set at ss_cold, where the smallest reading is 218 mV.

| Corner | Code 1 at 0.1 V (nA) | Code 1 at 0.3 V (nA) | Code 1 change 0.1 to 0.35 V | Code 7 at 0.1 V (nA) | Code 7 at 0.3 V (nA) |
|---|---|---|---|---|---|
| tt | 0.952 | 0.983 | 3.6% | 6.663 | 6.875 |
| ss_cold | 0.940 | 0.973 | 3.9% | 6.575 | 6.804 |
| ff_hot | 0.965 | 0.995 | 3.4% | 6.732 | 6.938 |

The leak at code 1 is within 3% of 1 nA at 0.3 V (aim 20%). Part of the shortfall at tt is ILK itself, which lif_bias delivers as 24.78 nA.

## Not run

- No mismatch samples were run. The sigmas above are hand figures from the gm/ID tables and the mismatch cards.
- The C_m value was not measured in a simulation. Its 1.60 pF comes from the nominal card (2 fF/um2 on the drawn area plus 0.15 um).
- The block bench runs on the schematic. The extracted layout is simulated only as part of the whole channel.
- The bench holds MEM at 0.3 V. The gain's dependence on MEM and the start-up of the gate lines were looked at only in scratch runs, not in a project bench.
