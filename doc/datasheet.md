# LIF neuron channel datasheet

The channel is a leaky integrate-and-fire neuron for an event-driven wearable biosignal chip, hard IP on SKY130 with 1.8 V devices. It integrates a 0.5 to 200 nA input current on a 1.6 pF MIM membrane (MEM), compares MEM with a threshold near 0.30 V that is referenced to VSS, and fires a rail-to-rail SPIKE pulse that resets MEM to VSS for a fixed refractory time. A leak of 1 to 7 nA, set by three static pins, keeps the channel silent while the input is below it. Every internal current is a mirror of the 100 nA drawn from IBIAS, so the rate follows the input current and hardly moves with the supply that the channel shares with the digital core.

To first order the rate is f = 1 / (C_m V_TH / (I_IN - I_LEAK) + t_dead), where V_TH = I_TH R_th and t_dead runs from the crossing of MEM through V_TH to the release of MEM after the pulse.

Each figure below names the bench that made it, gives its corners, and says whether it comes from the extracted layout, the schematic, the Verilog-A model or a hand calculation. The runs are described under Runs at the end.

## Block diagram

```
            +------------ lif_bias (PMOS mirror, strong inversion, cascoded) <-- IBIAS
            | ITH, ITAIL, ICMP        | IREF                 | ILK         | VBC
            v                         v                      v             v
      lif_comparator --FIRE--> lif_refractory --> SPIKE   lif_membrane  lif_synapse <-- IIN
      R_th sets VTH             starved one-shot          C_m, leak     NMOS diode, cascoded
      PMOS pair: MEM vs VTH     reset NMOS on MEM         <-- LK0..LK2  PMOS mirror
            ^                         |                      |             |
            +---------------- MEM <---+-- reset -------------+-------------+ charge
```

## Pins

The subcircuit is `lif_channel IIN IBIAS LK0 LK1 LK2 SPIKE VDD VSS`, in this order.

| Pin | Direction | Function |
|---|---|---|
| IIN | in | input current, 0.5 to 200 nA into the pin, which is the drain and gate of an NMOS diode |
| IBIAS | in | 100 nA drawn out of the pin by the chip's bias sink, which is the drain and gate of a PMOS diode. The sink's output resistance must be at least 2 GOhm, because the pin follows VDD and the rate follows the bias current (see Bias and input pins) |
| LK0, LK1, LK2 | in | static CMOS levels that set the leak to (LK0 + 2 LK1 + 4 LK2) x 1 nA |
| SPIKE | out | active-high rail-to-rail pulse, one per firing, width t_ref |
| VDD | supply | 1.62 to 1.98 V, shared with the digital core |
| VSS | supply | ground, the reference of the threshold, the membrane and the leak |

## Operating conditions

| Condition | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V | |
| Temperature | 0 | 27 | 70 | C | |
| IIN | 0.5 | | 200 | nA | spikes only above the leak |
| IBIAS | | 100 | | nA | drawn out of the pin, see Bias and input pins |
| Leak code | 1 | 1 | 7 | | code 0 (no leak) is outside the specification |
| SPIKE load | | | | | tested with one sky130_fd_sc_hd__inv_1 and 20 fF |
| Supply ramp | 1 us | | 1 ms | | IBIAS and IIN must turn on with the supply and stay inside VSS to VDD |

The benches run at three corners. tt is typical process at 27 C and 1.8 V. ss_cold is slow process at 0 C and 1.62 V with the resistors and capacitors high. ff_hot is fast process at 70 C and 1.98 V with the resistors and capacitors low. The leak code is 1 unless a row says otherwise.

## Electrical characteristics

Min and max are the extremes over the three corners and typ is tt. A row with one value was run at tt only. Limits are the specification's unless marked as a project row or a design value. In the Source column, extracted means Magic's extraction of the drawn channel (capacitance only), schematic means the schematics of the blocks, and hand means a calculation from the kit's cards or from the figures named.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Rate | 20 nA | 28.14 | 35.91 | 46.95 | kHz | 25 to 60 | extracted | rate |
| Rate, corrected for the tempco of R_th | 20 nA | 26.39 | 36.08 | 51.99 | kHz | 25 to 60 | hand | spiking, `make tempco` |
| Rate window, mean less and plus three sigma of mismatch, corrected for the tempco of R_th | 20 nA, 30 samples at ss_cold and at ff_hot | 24.94 | | 58.69 | kHz | 25 to 60, missed by 0.2% at ss_cold | extracted without the MIM plate count, and hand | rate, `make rate_mismatch` |
| Rate deviation from the best-fit line | 2 to 100 nA, share of the rate at 100 nA | 1.31 | 1.57 | 1.96 | % | at most 5 (stretch 2) | extracted | transfer |
| Rate shift under supply ripple | 20 nA, 100 mV square wave at 10 MHz through 1 Ohm | 0.021 | 0.176 | 0.176 | % | at most 3 | extracted | ripple |
| Rate shift under supply ripple | as above at 1 MHz | 0.015 | 0.061 | 0.061 | % | at most 3 (stretch) | extracted | ripple_1mhz |
| Rate shift for a supply step | 20 nA, VDD 1.62 to 1.98 V | 0.105 | 0.215 | 0.324 | % | at most 5 | extracted | vstep |
| Rate spread over the supply range | 20 nA, five levels from 1.62 to 1.98 V, before the hold-off and the 2 GOhm sink | 0.045 | 0.077 | 0.202 | % | | extracted | supply |
| Rate sigma over mean, mismatch | 20 nA, 30 fixed-seed samples at each corner named | 2.75 (ff_hot) | 2.89 (tt, before the hold-off) | 2.89 (ss_cold) | % | at most 5 | extracted, ss_cold and ff_hot without the MIM plate count | rate |
| Rate jitter, one period | 20 nA, noise from 1 Hz | 27.0 | 31.2 | 35.8 | ns rms | | estimate, schematic | noise |
| Spikes at 0.5 nA | 70 C, 5 ms | 0 | 0 | 0 | | 0 | extracted | nofire |
| Highest MEM at 0.5 nA | 70 C, after 1 ms | 18.8 | 18.9 | 19.1 | mV | | extracted | nofire |
| Supply current | 20 nA, bias branch included | 0.819 | 0.848 | 1.063 | uA | at most 1.2 at tt | extracted | power (tt), spiking |
| Supply current | 100 nA | 1.066 | 1.176 | 1.646 | uA | | extracted | spiking |
| Energy per spike, whole channel | 20 nA | 42.5 | 42.5 | 47.2 | pJ | | extracted | spiking |
| Energy of one more spike | slope of power against rate, 20 to 100 nA | 3.70 | 4.36 | 6.71 | pJ | | extracted | spiking |
| Threshold V_TH | idle | 253.5 | 297.4 | 340.9 | mV | | extracted | pins |
| Spike swing | 20 nA, smallest over the run | 100.1 | 100.2 | 100.6 | % of VDD | at least 90 | extracted | spike |
| Spike width t_ref | 20 nA | 0.182 | 0.196 | 0.196 | us | 0.15 to 0.25, design value | extracted | spiking |
| Widest spike after power-up | 200 nA after a 1 us supply ramp, and 20 and 200 nA with the bias sink on 40 us after it | 0.209 | 0.225 | 0.225 | us | at most 0.25, project row | extracted | powerup |
| Narrowest spike after power-up | as above | 0.182 | 0.195 | 0.195 | us | at least 0.15, project row | extracted | powerup |
| Dead time t_dead | 20 nA | 0.409 | 0.533 | 0.533 | us | | extracted | spiking |
| Dead time t_dead | 100 nA | 0.548 | 0.577 | 0.587 | us | 0.3, design value, missed | extracted | spiking |
| First of five regular spikes | 20 nA, 10 us supply ramp | 65.7 | 77.8 | 90.0 | us | at most 200 | extracted | spike |
| IIN pin voltage | 0.5 nA | 0.291 | 0.366 | 0.420 | V | | extracted | pins |
| IIN pin voltage | 200 nA | 0.602 | 0.647 | 0.684 | V | | extracted | pins |
| IBIAS pin voltage | 100 nA | 0.452 | 0.663 | 0.903 | V | | extracted | pins |
| VDD minus IBIAS pin voltage | 100 nA | 1.077 | 1.137 | 1.168 | V | | extracted | pins |
| Leak, code 1 | MEM at V_TH | 0.977 | 0.983 | 0.992 | nA | | schematic | leak |
| Leak, code 7 | MEM at V_TH | 6.83 | 6.87 | 6.92 | nA | | schematic | leak |
| Area | drawn channel, 103.4 x 104.1 um | | 10758 | | um2 | reported | layout | LVS of lif_channel |
| Model against transistors | rate at 20 nA | 0.17 | 0.18 | 0.35 | % | at most 5 | model and extracted | model |

The dead time at 100 nA is about twice the 0.3 us of the design. The architecture ties 0.3 us to about 1.2% of deviation at ff_hot, and the 0.55 us measured there leaves 1.96% in simulation (see Timing of a firing). With the temperature coefficient of R_th the integration time at ff_hot is about 10% shorter in silicon, which puts the deviation there at about 2.2% by hand (see Temperature) and misses the 2% of the stretch row. The rate window under mismatch, with the same correction, misses 25 kHz at ss_cold by 0.2% (see Rate window under mismatch).

## Specification rows by corner

From one `signoff sim signoff/lif.toml BENCH --corner CORNER` run of each bench at each corner on the final cells and layout, extracted channel (see Runs). The leak code is 1.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function: smallest spike swing (% of VDD) | at least 90 | 100.19 | 100.58 | 100.14 | spike |
| startup: first of five regular spikes (us) | at most 200 | 77.80 | 89.97 | 65.69 | spike |
| rate_20n (kHz) | 25 to 60 | 35.91 | 28.14 | 46.95 | rate |
| linearity (%) | at most 5 | 1.575 | 1.309 | 1.964 | transfer |
| linearity_stretch (%) | at most 2, stretch | met | met | missed with the tempco of R_th (about 2.2%, hand) | transfer |
| ripple_10mhz (%) | at most 3 | 0.176 | 0.021 | 0.044 | ripple |
| ripple_1mhz (%) | at most 3, stretch | 0.061 | 0.015 | 0.052 | ripple_1mhz |
| supply_step (%) | at most 5 | 0.215 | 0.105 | 0.324 | vstep |
| mismatch, sigma over mean of 30 samples | at most 0.05 | 0.0289 | | | rate |
| no_fire, spikes at 0.5 nA and 70 C | 0 | 0 | 0 | 0 | nofire |
| supply_current (uA) | at most 1.2 | 0.848 | | | power |
| model_agreement (%) | at most 5 | 0.18 | 0.17 | 0.35 | model |
| powerup_width_min, project row (us) | at least 0.15 | 0.195 | 0.182 | 0.192 | powerup |
| powerup_width_max, project row (us) | at most 0.25 | 0.225 | 0.209 | 0.219 | powerup |

no_fire runs at 70 C with each corner's process and supply. The project's rows on malformed and false SPIKE events read zero in every run. The mismatch row at tt was not rerun on the final cells; its figure is that of the CI run of commit b386177. Thirty samples at ss_cold and ff_hot on the final cells, without the MIM plate count, read 0.0289 and 0.0275 (see Rate window under mismatch).

## Transfer

Rate against input on the extracted channel, transfer bench, one `signoff sim` a corner on the final cells and layout.

| IIN (nA) | tt (kHz) | ss_cold (kHz) | ff_hot (kHz) |
|---|---|---|---|
| 2 | 2.111 | 1.640 | 2.797 |
| 5 | 7.890 | 6.153 | 10.398 |
| 10 | 17.36 | 13.57 | 22.80 |
| 20 | 35.91 | 28.14 | 46.95 |
| 50 | 89.12 | 70.27 | 115.48 |
| 100 | 171.18 | 136.10 | 219.14 |
| Deviation from the best-fit line | 1.57% | 1.31% | 1.96% |

![Rate against input, Verilog-A model and extracted channel](plots/model_transfer.png)

The curve comes from `make model_transfer`: the Verilog-A model over 0.5 to 200 nA at each corner, with the parameters that the model bench fits there, beside the transfer bench's rates on the extracted channel (doc/model.md). From 2 to 100 nA the model stays within 1.8% of the transistors, with its largest error at 2 nA. The curve and its records were made on the cells before the bias hold-off, the redrawn gain node and the 14.03 um C_m squares, which move the extracted rates by up to 1%, and were not remade.

## Leak codes

Leak current drawn from the membrane, with MEM held at the idle V_TH of the corner and at half of it, from the leak bench (schematic of lif_bias, lif_membrane and lif_comparator, MEM held by a source). The static firing onset is the input at which the synapse, whose gain is within 0.8% of 1 over the range, just matches the leak at V_TH, so it is about the first column. The last column is the least input that fires within 5 ms in the Verilog-A model at tt, from doc/model_onsets.csv (`make model_transfer`, 14 bisection steps). Over the three corners the model puts the onset of code 1 at 1.05 to 1.08 nA and that of code 7 at 6.88 to 6.98 nA.

| Code | tt at V_TH (nA) | ss_cold at V_TH (nA) | ff_hot at V_TH (nA) | tt at V_TH / 2 (nA) | Onset, model (nA) |
|---|---|---|---|---|---|
| 0 | 0.0011 | 0.0010 | 0.0049 | 0.0006 | none |
| 1 | 0.983 | 0.977 | 0.992 | 0.967 | 1.063 |
| 2 | 1.965 | 1.953 | 1.980 | 1.933 | 2.031 |
| 3 | 2.947 | 2.929 | 2.966 | 2.899 | 3.001 |
| 4 | 3.928 | 3.904 | 3.955 | 3.865 | 3.991 |
| 5 | 4.910 | 4.880 | 4.942 | 4.831 | 4.963 |
| 6 | 5.892 | 5.855 | 5.930 | 5.797 | 5.937 |
| 7 | 6.874 | 6.831 | 6.917 | 6.763 | 6.910 |

V_TH in this bench reads 297.2, 340.6 and 253.4 mV. Each leg is a mirror of a 25-unit diode fed by ILK (25 nA), and the leg current rises by about 1.7% between V_TH / 2 and V_TH through the drain-induced barrier lowering of the units. Code 0 leaves only the leakage of the three open leg switches.

## Timing of a firing

From the spiking bench on the extracted channel. The crossing is where the ramp of MEM, fitted between 0.1 and 0.2 V, reaches V_TH, because at slow slopes the comparator fires a few mV before MEM gets there. The release is the ramp after the reset, extrapolated back to the level at which MEM was held. Each figure is one firing after the bias and VTH have settled (after 300 us at 20 nA and 100 us at 100 nA).

| Figure | Input | tt | ss_cold | ff_hot | tt, schematic |
|---|---|---|---|---|---|
| Crossing to FIRE at half VDD (us) | 20 nA | 0.211 | 0.183 | 0.253 | -0.098 |
| Crossing to SPIKE at half VDD (us) | 20 nA | 0.236 | 0.235 | 0.268 | -0.091 |
| SPIKE width t_ref (us) | 20 nA | 0.196 | 0.182 | 0.193 | 0.120 |
| t_dead, crossing to release (us) | 20 nA | 0.533 | 0.409 | 0.452 | 0.019 |
| MEM above V_TH at its peak (mV) | 20 nA | 2.2 | 1.6 | 3.3 | 0.0 |
| Crossing to FIRE at half VDD (us) | 100 nA | 0.338 | 0.347 | 0.341 | 0.126 |
| Crossing to SPIKE at half VDD (us) | 100 nA | 0.364 | 0.399 | 0.356 | 0.133 |
| SPIKE width t_ref (us) | 100 nA | 0.196 | 0.182 | 0.193 | 0.120 |
| t_dead, crossing to release (us) | 100 nA | 0.577 | 0.587 | 0.548 | 0.260 |
| MEM above V_TH at its peak (mV) | 100 nA | 20.2 | 19.5 | 22.7 | 9.2 |

The extracted columns come from the spiking bench on the cells and layout of the bias hold-off and the redrawn gain node. The last column is the same bench run on the schematic of the channel at tt before those changes (`signoff sim` with `--schematic`, not part of `make datasheet_runs`). On the schematic MEM peaks at V_TH at 20 nA, because the comparator fires just before the crossing, so FIRE comes before the extrapolated crossing and t_dead is nearly zero. On the extracted channel the comparator takes 0.21 us longer to fire at 100 nA, and t_ref is 0.08 us longer. Both add to the dead time, which is 0.32 us longer than on the schematic at tt. That explains most of the extracted channel's larger deviation from the best-fit line. The gain node was redrawn away from idle, which took 0.03 us off the firing delay. What remains is set by the clamp's gate line, which the small difference of the pair's currents must pull down near the crossing (see the design notes). At 20 nA t_dead moved by -0.11 to +0.07 us between runs although FIRE comes 0.04 to 0.05 us sooner than before at every corner. It is extrapolated from the slow ramp after the reset (12.5 mV/us) and moves by 0.08 us for each mV of the level at which MEM is held (-0.9 to +0.4 mV in these runs), which was not traced further.

## Supply

![Rate against supply, 20 nA, extracted channel](plots/rate_supply.png)

The plot comes from `make rate_supply_png`, which reads the logs of the supply bench at tt, ss_cold and ff_hot (extracted channel). Each corner keeps its process and temperature while VDD takes five levels from 1.62 to 1.98 V, and each level is a run of the rate bench at that supply.

| VDD (V) | Rate tt (kHz) | Rate ss_cold (kHz) | Rate ff_hot (kHz) | IDD tt (uA) | IDD ss_cold (uA) | IDD ff_hot (uA) |
|---|---|---|---|---|---|---|
| 1.62 | 36.111 | 28.280 | 47.311 | 0.831 | 0.819 | 0.935 |
| 1.71 | 36.104 | 28.286 | 47.284 | 0.842 | 0.824 | 0.969 |
| 1.80 | 36.097 | 28.290 | 47.259 | 0.856 | 0.831 | 1.009 |
| 1.89 | 36.090 | 28.291 | 47.236 | 0.873 | 0.841 | 1.057 |
| 1.98 | 36.083 | 28.293 | 47.216 | 0.895 | 0.853 | 1.113 |
| Spread | 0.077% | 0.045% | 0.202% | | | |

The supply bench was not rerun after the bias hold-off and the 14.03 um C_m squares, so its rates are those of the cells before them, which the rate bench reads 0.5 to 0.6% higher at 20 nA. The rate moves by -0.22, +0.12 and -0.56% per volt at tt, ss_cold and ff_hot. The ends of each corner's sweep agree with the vstep bench, which steps the supply in one run. The supply current is the mean over whole periods at 20 nA, bias branch and input mirror included.

### Supply current and energy per spike

The spiking bench runs 20 nA and 100 nA at the corner's own supply (extracted channel). The 20 nA run has the stimulus of the power bench, and at tt it reproduces the supply_current row (0.848 uA).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current at 20 nA (uA) | 0.848 | 0.819 | 1.063 |
| Supply current at 100 nA (uA) | 1.176 | 1.066 | 1.646 |
| Energy per spike at 20 nA, VDD IDD / f (pJ) | 42.5 | 47.2 | 44.8 |
| Energy per spike at 100 nA (pJ) | 12.4 | 12.7 | 14.9 |
| Energy of one more spike, 20 to 100 nA (pJ) | 4.36 | 3.70 | 6.71 |

Most of the supply current is static. The bias, the threshold, the comparator tail and the refractory's steered discharge current flow whatever the rate (the intercept of power against rate is about 0.76 uA at tt), so the energy per spike falls as the rate rises. The energy of one more spike is the slope of supply power against rate between the two inputs. About 1.9 pJ of it is the charge that the synapse draws twice from VDD to lift C_m to V_TH (2 C_m V_TH VDD by hand at tt), and the rest is the switching of the comparator, the refractory and the SPIKE load. At ff_hot the figure is about 1.5 times as large, which was not traced.

## Bias and input pins

From the pins bench on the extracted channel. The input pin settles slowly at small currents (its time constant is about 0.15 ms at 0.5 nA), so the bench starts it above its final value and reads it after 1.5 ms, when it moves by less than 2 uV in 0.5 ms.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIN pin at 0.5 nA (V) | 0.366 | 0.420 | 0.291 |
| IIN pin at 2 nA (V) | 0.423 | 0.472 | 0.356 |
| IIN pin at 20 nA (V) | 0.523 | 0.565 | 0.468 |
| IIN pin at 200 nA (V) | 0.647 | 0.684 | 0.602 |
| IBIAS pin at 90, 100 and 110 nA (V) | 0.677, 0.663, 0.649 | 0.466, 0.452, 0.438 | 0.917, 0.903, 0.889 |
| V_TH at 90, 100 and 110 nA of bias (mV) | 267.5, 297.4, 327.2 | 306.3, 340.9, 374.9 | 228.1, 253.5, 278.9 |

The front end must therefore deliver its current into a pin that sits between 0.29 and 0.69 V above VSS. The current that the pins bench reads into the pin is 0.6 to 0.9% below nominal at 0.5 nA, 0.2% at 2 nA and 0.03% from 20 nA up. The loss is the 100 GOhm of the bench's own source.

The pin follows VDD, 0.36 V over the supply range, so a sink with output resistance r_out moves the bias by 0.36 V / (r_out x 100 nA) over that range. The sink must therefore have at least 2 GOhm, for 0.18%, and every channel bench runs with a 2 GOhm sink (the supply step then reads 0.11 to 0.32%). The bias sink must draw 100 nA from a pin that sits 1.08 to 1.17 V below VDD, which leaves it as little as 0.44 V above VSS at ss_cold with 110 nA. V_TH follows the bias current one to one (a 10% change moves it by 10.0 to 10.1% at every corner), and the rate moves inversely with it, so the accuracy of the sink is the accuracy of the rate. The leak mirrors the same pin, so the leak codes scale with it too.

## Temperature

ngspice drops the temperature coefficient of the body of res_xhigh_po, of which R_th is made. The one-resistor bench (res_tempco) shows a segment moving by only +2.6 ppm at 0 C and -33 ppm at 70 C against 27 C, which is the heads alone, so every simulated V_TH is the card's value at 25 C. The card gives the body tc1 = -1.47e-3 - 5e-7 R_sheet per K, tc2 = 2.7e-6 per K2 and tnom = 25 C. In silicon R_th, and with it V_TH and the integration time, scales by 1 + tc1 (T - 25) + tc2 (T - 25)^2, while the dead time does not. `make tempco` reads these coefficients and the corner sheet resistances from the kit's card and applies them to the spiking bench's rate at 20 nA and its t_dead.

| Case | R_sheet (Ohm/sq) | tc1 (1/K) | R silicon / R simulated | Rate factor | Simulated rate at 20 nA (kHz) | Corrected rate (kHz) |
|---|---|---|---|---|---|---|
| 0 C, nominal sheet | 2000 | -2.47e-3 | 1.0634 | 0.940 | | |
| 70 C, nominal sheet | 2000 | -2.47e-3 | 0.8943 | 1.118 | | |
| tt, 27 C | 2000 | -2.47e-3 | 0.9951 | 1.005 | 35.91 | 36.08 |
| ss_cold, 0 C | 2300 | -2.62e-3 | 1.0672 | 0.937 | 28.14 | 26.39 |
| ff_hot, 70 C | 1700 | -2.32e-3 | 0.9011 | 1.110 | 46.95 | 51.99 |

The rate factor is the inverse of the resistance ratio. The corrected rate also keeps the dead time at 20 nA out of the scaling, which lowers the correction by 0.3% of the rate at ff_hot. Without mismatch the rate in silicon therefore stays inside 25 to 60 kHz at both ends, with 26.4 kHz at ss_cold and 52.0 kHz at ff_hot. The rate rises by about 0.25% per K near room temperature.

Two more effects follow by hand and were not simulated. At 70 C the silicon V_TH is about 228 mV at ff_hot instead of 254 mV, which still leaves 209 mV above the 19 mV that MEM reaches at 0.5 nA. At ff_hot the shorter integration time gives the dead time about 11% more weight, so the deviation from the best-fit line would read about 2.2% instead of 1.96%, inside the 5% limit and over the 2% of the stretch row.

## Rate window under mismatch

The rate at 20 nA has to stay inside 25 to 60 kHz over the corners, the lost temperature coefficient of R_th and mismatch at once. `make rate_mismatch` runs thirty fixed-seed mismatch samples of the rate bench at ss_cold and at ff_hot, and `python3 -m lif.tempco --samples` corrects each sample for the temperature coefficient of R_th, with 0.55 us of dead time kept out of the scaling, and gives the mean less and plus three sigma. The run for this datasheet simulated the extracted channel without Magic's count of each MIM square's own plate coupling (`make nomim_config rate_mismatch MISMATCH_CONFIG=build/nomim/lif_nomim.toml`), because we take that count as an artefact: the plates are the device that the kit's MIM model describes (see Layout and the design notes).

| Figure at 20 nA | ss_cold | ff_hot |
|---|---|---|
| Rate, nominal, extracted (kHz) | 28.14 | 46.95 |
| Rate, nominal, extracted without the MIM plate count (kHz) | 29.20 | 49.16 |
| Mean of 30 samples, without the count (kHz) | 29.12 | 49.01 |
| Sigma over mean (%) | 2.89 | 2.75 |
| Rate factor for the tempco of R_th | 0.937 | 1.110 |
| Corrected mean (kHz) | 27.31 | 54.23 |
| Corrected mean less three sigma (kHz) | 24.94 | 49.77 |
| Corrected mean plus three sigma (kHz) | 29.68 | 58.69 |
| Lowest and highest corrected sample (kHz) | 25.88, 28.84 | 51.44, 57.20 |

The window at three sigma is therefore 24.94 to 58.69 kHz. It misses 25 kHz at ss_cold by 0.06 kHz (0.2%) and keeps 2.2% below 60 kHz at ff_hot. The two ends span a ratio of 2.35 against the 2.4 of the limits, so the window can be moved but it cannot be held with more room than about 1% at each end. That room is the size of the sampling error of thirty samples. A first run of the same kind on C_m squares of 13.95 um, whose samples the different netlist drew differently, read a sigma of 2.51% at ss_cold and 2.53% at ff_hot (means 1.0071 and 1.0062 times the nominal rate, against 0.9971 and 0.9970 here), and a window of 25.78 to 59.50 kHz. We moved C_m from 14 to 13.95 um on the review's figures and then to 14.03 um on that first run, which centred neither draw well. Both runs together, each taken relative to its own nominal rate, give a sigma of about 2.7% at both corners and a window of about 25.2 to 58.9 kHz on the 14.03 um squares, and the 14 um squares of the first drawing would have centred that estimate best (about 25.3 to 59.1 kHz). With Magic's plate count left in, every rate reads 3.6% (ss_cold) and 4.5% (ff_hot) lower, which would put the corrected mean less three sigma at ss_cold at 24.0 kHz.

### Bias sink referenced to res_xhigh_po

If the chip's bias sink draws a voltage over a res_xhigh_po resistor on the same die, V_TH = V_ref R_th / R_ref follows neither the sheet resistance nor its temperature coefficient. The refsink bench (benches/datasheet/refsink.sp) feeds the channel from such a sink: 0.3 V over ten segments like those of R_th, on the corner's resistor card, in place of the fixture's sink. It reads the bias current, V_TH and the rate at 20 nA on the extracted channel.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias current (nA) | 100.3 | 87.2 | 118.1 |
| V_TH (mV) | 298.4 | 297.0 | 299.5 |
| Rate at 20 nA (kHz) | 35.90 | 32.38 | 39.95 |

The corners then spread the rate by 23%, from C_m and the dead time, against 67% with the fixture's sink (97% once corrected for the tempco of R_th), and no temperature correction applies, because R_th and the reference resistor share it. With the sigma of the mismatch run above (the reference resistor's own mismatch is not in it) and without the MIM plate count (taken out by the ratio of the nominal runs above), the window at three sigma would be about 30.7 to 45.3 kHz. The rate window then leaves room to spare at both ends, and C_m could be chosen for the geometric centre of 25 to 60 kHz (38.7 kHz). This was run with an ideal 0.3 V reference and an ideal copy of the resistor's current. The sink itself was not designed.

## Noise and jitter

ngspice has no periodic noise analysis, and its devices are silent in transient. The jitter below is therefore an estimate from .noise at the decision point, on the schematic. The noise bench holds MEM at V_TH with a source, takes the spectrum of the net current into MEM (synapse output and leak legs) and the spectrum of VTH, from 1 Hz to 100 MHz. The post script integrates the current noise over one integration time T = C_m V_TH / I with the window (sin(pi f T) / (pi f))^2, which gives the charge noise at the crossing. It adds the VTH noise and divides the sum by the slope of MEM.

| Figure at 20 nA | tt | ss_cold | ff_hot |
|---|---|---|---|
| Integration time T (us) | 25.4 | 32.8 | 19.0 |
| Charge noise on C_m over T (fC rms) | 0.572 | 0.660 | 0.492 |
| VTH noise of ITH and the heads of R_th, simulated (uV rms) | 73.4 | 70.1 | 75.2 |
| VTH noise of the body of R_th, kT/C_TH by hand (uV rms) | 40.3 | 36.3 | 45.8 |
| Reset noise on C_m, kT/C_m by hand (uV rms) | 50.5 | 45.4 | 57.6 |
| Jitter from the charge noise (ns rms) | 30.0 | 34.7 | 25.8 |
| Jitter from VTH (ns rms) | 7.1 | 7.6 | 6.6 |
| Jitter from the reset (ns rms) | 4.3 | 4.4 | 4.3 |
| Period jitter (ns rms) | 31.2 | 35.8 | 27.0 |
| Period jitter, share of T | 0.12% | 0.11% | 0.14% |
| Jitter between consecutive periods (ns rms) | 41.7 | 47.3 | 36.3 |

The estimate includes:
- the thermal and flicker noise of the synapse (NMOS diode, copy, PMOS mirror and cascodes) and of the leak legs, integrated on C_m over one period,
- the noise of ITH and of the heads of R_th on VTH, filtered by C_TH as simulated,
- the thermal noise of the body of R_th, as kT/C_TH by hand, because the body is silent in .noise (a 300 kOhm segment reads 1.93 nV/rtHz, the heads alone, against 70.5 nV/rtHz for an ideal 300 kOhm resistor),
- and the kT/C_m that the reset switch leaves on MEM, by hand.

It leaves out the input-referred noise of the comparator, the noise of the refractory timer (which moves t_ref), supply and ground noise, and the noise of the front end's own current, which is the chip's and not the channel's. Flicker noise below 1 Hz is not counted, so the period jitter depends on the observation time. The difference of two consecutive periods is not sensitive to it. C_m and C_TH are read from the schematic (1.62 pF and 2.55 pF at tt), without the extracted wiring, which adds about 7% to MEM.

## Power-up

![MEM and SPIKE at power-up, tt, extracted layout](plots/mem_spike_tt.png)

`make demo` runs the spike bench at tt on the extracted channel and plots MEM and SPIKE for the first 200 us after a 10 us supply ramp with 20 nA of input. The plot was regenerated on the final cells. It reads the same first regular spike (77.8 us) as the startup row at tt. SPIKE peaks at 0.11 V during the ramp (at 2.8 us), under the 20% of VDD at which the extractor counts an event. MEM stays below 40 mV for the first 50 us and passes 0.1 V on its first full ramp at 59 us.

The power-up bench of the project rows also ramps the supply in 1 us and 1 ms, with and without the bias sink and at 0.5 nA and 200 nA, and turns the sink on 40 us after a 1 us ramp at 200 nA and at 20 nA, as when a channel of the array is enabled. It gives no false or malformed event at any corner. The IBIAS line needs 10 to 12 us to settle after a fast ramp or a late sink, so the comparator holds FIRE off until a copy of ICMP has integrated about 7 us of full bias current. The first spike then comes with the bias within a few % of its value, and the widest spike of the bench is 0.225 us (tt), against 0.334 us at ff_hot before the hold-off.

## Layout and area

![Layout of the channel](plots/layout.png)

The drawn channel is 103.4 x 104.1 um, 10758 um2 by the LVS run of the channel's own configuration, which also passes DRC, LVS and its rate row on the extracted netlist. The plot comes from `make layout_png`. C_m (four 14.03 um squares) and C_TH (two 25 um squares) are drawn on metal3 and metal4 over the device rows. Magic's antenna check (`make antenna`) finds no violation; signoff runs no antenna rule.

## Runs

The figures of the specification's benches (rate, transfer, ripple, ripple_1mhz, vstep, nofire, power, spike, powerup, model) and of the spiking and refsink benches come from one `signoff sim signoff/lif.toml BENCH --corner CORNER --samples 0` run of each bench at tt, ss_cold and ff_hot on the final cells and layout: the comparator's bias hold-off, its redrawn gain node and the 14.03 um C_m squares. They were not taken from a CI run. Each deck includes Magic's extraction of lif_channel, so they are given as extracted, although signoff's table labels the rows as met on the schematic. `signoff run signoff/lif_channel.toml` on the same layout ended SIGNOFF PASS with the area above. The temperature correction is the output of `python3 -m lif.tempco --rates` on those spiking logs. The rate window comes from `make rate_mismatch` on the configuration of `make nomim_config`.

The pins, supply, leak and noise benches and the mismatch row at tt were not rerun on the final cells. Their figures come from `make datasheet_runs` and the CI run of `make ci` on commit b386177, before the bias hold-off and the change of C_m. pins and supply simulate the extracted channel with the fixture of the channel benches. leak and noise simulate the schematics of their blocks, because MEM must be held by a source and the whole channel has no DC operating point (see the design notes). The hold-off adds no current once the bias has settled, and the pin voltages, V_TH and the leak codes do not depend on C_m, but the supply bench's rates and the jitter estimate move with it by up to 0.6%. The model's transfer curve and onsets come from `make model_transfer` on commit ed7c3c6 and were not remade either.

Not run for this datasheet:
- a mismatch run of t_ref, V_TH or the leak codes,
- the datasheet benches at the crossings of the ranges (see Crossings of the ranges for the block benches there),
- a simulation of the temperature coefficient of R_th, which ngspice cannot give,
- and any periodic or transient noise analysis, or the comparator's own noise.
