# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Figures come from the schematic, at the corner and bench named.

## Bias mirror outputs at the knee

The first cut of lif_bias gave ITH = 94.2 nA instead of 100 nA (bias_headroom, tt). The VBC stack (one 1/12 PMOS over the cascode replica) put VBC at VDD - 1.08 V, and the wide cascodes need only 0.88 V of VSG, so the composite mirror devices (two 0.42/17 in series) were left with 0.20 V against a VDSAT of about 0.22 V. We made the stack two 0.42/20 devices in series (W/L 0.0105 instead of 0.083). VDD - VBC is now 1.28 V, and ITH reads 99.0 nA, IREF and ILK 24.8 nA, in the same run.

## Figures lost between runs in one deck

A `.meas` result lives in the plot of the run that made it, so a deck that runs several transients (transfer, ripple) lost the earlier figures, and a `let` that reads a vector of an earlier `op` failed with "no such vector". Each figure is now printed with `echo` straight after its measurement, and the bias bench reads the 1.62 V currents back from their plot by name (`op2.ith_low`).
