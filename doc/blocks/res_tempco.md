# Temperature coefficient of res_xhigh_po

## The card

R_th is built from res_xhigh_po. In the continuous model set that signoff simulates, the resistor is a subcircuit of two heads and a body. The body carries the sheet resistance and the temperature coefficient:

| Model | tc1 (/K) | tc2 (/K2) | tnom (C) |
|---|---|---|---|
| resbody | -1.47e-3 - 5e-7 R_sheet | 2.7e-6 | 25 |
| reshead | -4.3e-4 | -1.3e-5 | 25 |

R_sheet is the corner's sheet resistance (sw_sky130_fd_pr__res_xhigh_po_rs): 2000 Ohm/sq nominal, 2300 at res high (ss_cold) and 1700 at res low (ff_hot). The body's tc1 is therefore -2.47e-3 /K nominal, -2.62e-3 /K at ss_cold and -2.32e-3 /K at ff_hot.

## What ngspice does with it

benches/blocks/res_tempco.sp forces 100 nA through one R_th segment (w = 0.35, l = 40.7 um) and reads the resistance at 0, 27 and 70 C. The log confirms the three analysis temperatures. Results from the schematic at tt (signoff sim, nominal sheet):

| Temperature (C) | R (kOhm) | Change from 27 C (ppm) |
|---|---|---|
| 0 | 299.9884 | +2.6 |
| 27 | 299.9877 | 0 |
| 70 | 299.9776 | -33.4 |

The body does not move at all. Its value is written as a function of the voltage across it (the voltage coefficient), and ngspice does not apply the tc1 and tc2 of resbody to it. The heads keep their coefficients, and they explain the whole change: two heads of about 112 Ohm each give +0.79 Ohm at 0 C and -10.0 Ohm at 70 C from the reshead coefficients, which matches the run to within a tenth of an ohm. So every simulated R_th is the card's value at 25 C, whatever the temperature.

## Hand correction

In silicon the body follows R(T) = R(25 C) (1 + tc1 (T - 25) + tc2 (T - 25)^2). The heads are under 0.1% of the resistance, so the ratio of silicon to simulation is this factor alone. V_TH = ITH R_th, and the integration time C_m V_TH / (I_IN - I_LEAK) is nearly the whole period at 20 nA, so the rate scales with the inverse.

| Case | tc1 (/K) | R silicon / R simulated | Rate silicon / rate simulated |
|---|---|---|---|
| 0 C, nominal sheet | -2.47e-3 | 1.0634 | 0.940 |
| 27 C, nominal sheet (tt) | -2.47e-3 | 0.9951 | 1.005 |
| 70 C, nominal sheet | -2.47e-3 | 0.8943 | 1.118 |
| ss_cold (0 C, 2300 Ohm/sq) | -2.62e-3 | 1.0672 | 0.937 |
| ff_hot (70 C, 1700 Ohm/sq) | -2.32e-3 | 0.9011 | 1.110 |

The rate in silicon is therefore about 11% higher at ff_hot and 6% lower at ss_cold than any ngspice bench reports, and 0.5% higher at tt. A simulated ff_hot rate must be multiplied by 1.110 before it is compared with the 60 kHz limit. The dead time is not affected, and at 20 nA it is about 1% of the period.

The bench was also run at ss_cold and ff_hot (`signoff sim signoff/lif.toml res_tempco`). The body is flat there too: a segment reads 344.98 kOhm at ss_cold and 255.00 kOhm at ff_hot, and moves by +2.6 and -33 ppm between 27 C and 0 or 70 C, as at tt.
