# Verilog-A model

model/lif_channel.va is a behavioural model of lif_channel for OpenVAF. It has the ports of lif_channel in the same order, so a bench puts it where the transistors were by including model/lif_channel.spice (a subcircuit lif_channel around the model) and a card named lif_fit. The card comes from the model bench, which measures every parameter on the extracted channel at the corner of the run. `make model` compiles the model to build/model/lif_channel.osdi, which is a build product and never committed. `[spice] osdi` in signoff/lif.toml loads it into every simulation of that configuration, so `make ci` builds it before signoff runs.

OpenVAF compiles only continuous-time Verilog-A. cross, timer, transition, idtmod and absdelay compile but give wrong results, so the comparator and the refractory stage are written as continuous states with positive feedback.

| Port | Model |
|---|---|
| IIN | input diode, I_IN = 100 nA exp((V_IIN - vin) / vin_slope), less its value at 0 V. The same current is drawn from VDD for the copy side |
| IBIAS | bias diode from VDD, a square law with a soft knee that passes 100 nA at VDD - vbias. b = I_BIAS / 100 nA scales VTH, the leak and the hold ramp |
| LK0, LK1, LK2 | read as high above VDD / 2, no current |
| SPIKE | driven to VDD or VSS through 2 kOhm while the latch is set or clear |
| VDD, VSS | b idd, plus the copy and output currents of the synapse |

## Equations

While MEM is released the membrane follows

    C_m dV/dt = A I_IN - b (LK0 I_1 (1 + s_1 V) + LK1 I_2 (1 + s_2 V) + LK2 I_4 (1 + s_4 V)) (1 - exp(-V/U_T))

where A is the synapse gain, I_k and s_k the fitted current and slope of the leg of k units, and U_T the thermal voltage of the simulation. The leak sums the legs whose pin is high, as lif_membrane does, so each code from 1 to 7 is covered by three measured legs.

- The comparator's first stage is a lossy integrator of MEM - VTH, tcmp dy/dt = (V - b vth) - y. A firing state with positive feedback and about 0.1 mV of hysteresis rises when y passes vos. On a ramp of slope S the firing edge therefore comes at V = vth + vos + S tcmp, which is the law that the fit uses.
- The refractory stage is a latch that FIRE sets while the hold state is armed, and that holds itself. The hold state rises at b / thold while the latch is set and clears the latch when it reaches 1. It returns to 0 with a time constant of 5 ns once FIRE and SPIKE are both low, so a FIRE that outlasts the pulse gives no second spike.
- The latch also needs the bias, as the transistors' latch needs IREF. Without that the model would fire at power-up while VTH is still near VSS.
- While the latch is set, MEM is held at VSS through 1 kOhm, and it is released when the latch clears. thold therefore runs from the firing edge to the release of MEM. The model's SPIKE is as wide as thold (0.234 us at tt), which is about 0.04 us wider than the transistors' SPIKE.

On a steady input the period is close to C_m (vth + vos + S tcmp) / (A I_IN - I_leak) + thold. The internal states are scaled at 1 A/V so that their charges stand well above the simulator's charge tolerance (see the design notes).

## Parameters

Every parameter comes from one of three short runs of the extracted channel, simulated by the model bench at the corner of the run. None comes from the rate at 20 nA that the model is compared with. The decks are in benches/model/, and the fit is in lif/model.py.

| Parameter | Run | Measurement |
|---|---|---|
| vth | leak.sp | VTH at 130 us, with MEM held at VSS |
| leak1, leak2, leak4, slope1, slope2, slope4 | leak.sp | MEM held at 0.08 V and 0.20 V through 10 kOhm, and codes 1, 2 and 4 switched in for 5 us each between code 0 windows. Each leg is the holding current over the last 2.5 us of its window, less the code 0 current interpolated in 1/t. The law is fitted through both levels |
| idd | leak.sp | mean VDD current from 120 to 130 us, code 1, no input, MEM at VSS |
| vbias | leak.sp | VDD - IBIAS at 130 us |
| cm | inject.sp | 100 nA straight into MEM with IIN open. Charge in (the injected current less the fitted leak) over the last ramp before 88.5 us, from 20 mV to VTH - 20 mV, divided by the swing |
| thold | inject.sp | from the firing edge (FIRE through 10% of VDD) to the release of MEM, found by extrapolating the ramp after the reset back to the level MEM was held at |
| vos, tcmp | inject.sp and synapse.sp | MEM - vth at the firing edge, against the MEM slope over the microsecond before it, at 100 nA (inject.sp) and at 20 nA into MEM with IIN open (synapse.sp, before 110 us). The line through both points gives vos and tcmp |
| gain | synapse.sp | 100 nA into IIN from 110 us. (C_m swing + leak charge) / input charge over the same ramp as cm, on the last ramp before 140 us |
| vin, vin_slope | synapse.sp | IIN pin at 100 nA (140 us) and at 20 nA (170 us) |

The comparator is fitted at two slopes because its delay falls as the slope rises. A constant dead time taken at 100 nA would put the 20 nA period out by the difference of the two delays. The slope comes from a known current into MEM, not from the synapse, so that the slow point is not a rate measurement.

The values that are not fitted are the overdrive of the bias diode (0.25 V), the reset switch (1 kOhm), the SPIKE driver (2 kOhm), the time constants of the regenerative states (1 ns) and of the re-arm (5 ns), and the input scale of the firing state (0.1 mV).

The values below come from `make model_transfer` on commit ed7c3c6 (model bench on the extracted channel at each corner). The model bench run alone at each corner with `signoff sim signoff/lif.toml model --corner CORNER --samples 0` gave the same parameters.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth (mV) | 297.3 | 340.7 | 253.5 |
| vos (mV) | -1.80 | -2.88 | -1.35 |
| tcmp (us) | 0.396 | 0.412 | 0.396 |
| gain | 1.0010 | 0.9988 | 1.0023 |
| cm (pF) | 1.744 | 1.950 | 1.551 |
| leak1 (nA), slope1 (/V) | 0.993, -0.088 | 0.962, 0.005 | 1.036, -0.238 |
| leak2 (nA), slope2 (/V) | 1.981, -0.070 | 1.917, 0.028 | 2.067, -0.222 |
| leak4 (nA), slope4 (/V) | 3.971, -0.060 | 3.842, 0.039 | 4.150, -0.214 |
| thold (us) | 0.2345 | 0.2498 | 0.2223 |
| idd (uA) | 0.713 | 0.717 | 0.836 |
| vin (V), vin_slope (mV) | 0.603, 50.1 | 0.642, 47.7 | 0.556, 54.8 |
| vbias (V) | 1.137 | 1.168 | 1.077 |

The bench also prints what the fit read at 100 nA, from the same runs.

| Figure, extracted channel | tt | ss_cold | ff_hot |
|---|---|---|---|
| MEM slope at 100 nA and 20 nA into MEM (mV/us) | 56.83, 10.89 | 50.76, 9.74 | 64.00, 12.22 |
| MEM - VTH at the firing edge, 100 nA and 20 nA (mV) | 20.71, 2.52 | 18.05, 1.13 | 23.97, 3.48 |
| crossing of VTH to FIRE, 100 nA (us) | 0.357 | 0.353 | 0.370 |
| SPIKE width at 100 nA (us) | 0.197 | 0.184 | 0.195 |
| t_dead, crossing to release of MEM, 100 nA (us) | 0.592 | 0.603 | 0.592 |

On the extracted channel the comparator takes about three times as long from the crossing to FIRE as on the schematic (0.117 us at tt to FIRE at 50% in the comparator bench, 3 ns after the 10% point), and t_dead at 100 nA is about 0.6 us at every corner against the 0.3 us of the architecture's budget. The same bench on the schematic at tt (`signoff sim signoff/lif.toml model --corner tt --samples 0 --schematic`) reads 0.115 us from the crossing to FIRE, 0.114 us of SPIKE width and 0.242 us of t_dead, in line with the comparator and refractory benches, so the difference is in the extracted netlist and not in the method. Its cause was not traced. By the architecture's estimate (0.3 us of dead time gives 0.9% at tt), it accounts for most of the 1.67% linearity error of the extracted channel at tt.

## Agreement at 20 nA

The model bench (`signoff sim signoff/lif.toml model --corner CORNER --samples 0`) runs the rate bench's own deck, benches/rate.sp, twice: on the extracted channel, and with the model in its place. Both rates come from the same extractor as the rate bench (whole spikes from 150 to 400 us). The row model_agreement allows 5%.

| Corner | Extracted (kHz) | Model (kHz) | rate_err_pct |
|---|---|---|---|
| tt | 36.097 | 36.251 | 0.43 |
| ss_cold | 28.280 | 28.398 | 0.42 |
| ff_hot | 47.216 | 47.529 | 0.66 |

The model runs fast at every corner. In a scratch run of the rate deck at tt with MEM and FIRE saved, the extracted channel's ramp from the release to the firing edge was 0.097 us (0.35%) longer than the model's, and the firing edge to the release 0.030 us longer (0.264 us against 0.2345 us), which together make up the difference. The release reads later at slow ramps (0.255 us with 20 nA into MEM in synapse.sp, against 0.2345 us with 100 nA in inject.sp), as it would if MEM started each ramp about 0.3 mV below the level it was held at, for example from the charge of the reset switch. A slow ramp takes longer to make that up.

The bench took 2 min 34 s of CPU at tt (user and system time of one `signoff sim` run of this code, one thread). Earlier runs of the same transistor decks took 2 min 15 s at ss_cold and 2 min 45 s at ff_hot. At tt the rate run on the extracted channel takes about 64 s, inject.sp 59 s, synapse.sp 34 s, leak.sp 5 s and the model's rate run about 1 s (scratch runs of the same decks).

## Transfer and onsets

`make model_transfer` runs the model bench and the transfer bench at each corner, then sweeps the model from 0.5 to 200 nA at leak code 1 and finds the onset of each code. The model runs take model/sweep.sp, which is the fixture of the channel benches with the leak pins set by the code and 22 fF in place of the kit's inverter, so that the kit's models are not loaded into every run. The records are doc/model_transfer.csv and doc/model_onsets.csv, written by that target on commit ed7c3c6. They precede the comparator's bias hold-off, its redrawn gain node and the 14.03 um C_m squares, which move the extracted rates by up to about 1%, and were not remade after those changes. The model bench itself was rerun on the new cells (see the datasheet).

![Model transfer and onsets](plots/model_transfer.png)

The plot is from the same run. Lines are the model, points the transfer bench on the extracted channel at the same corner.

| IIN (nA) | tt, extracted / model (kHz) | ss_cold | ff_hot |
|---|---|---|---|
| 2 | 2.131 / 2.099 (-1.50%) | 1.653 / 1.637 (-0.94%) | 2.830 / 2.781 (-1.75%) |
| 5 | 7.947 / 7.916 (-0.39%) | 6.190 / 6.177 (-0.21%) | 10.484 / 10.449 (-0.33%) |
| 10 | 17.468 / 17.479 (+0.06%) | 13.642 / 13.660 (+0.13%) | 22.955 / 23.008 (+0.23%) |
| 20 | 36.097 / 36.251 (+0.43%) | 28.280 / 28.398 (+0.42%) | 47.216 / 47.529 (+0.66%) |
| 50 | 89.41 / 89.96 (+0.62%) | 70.51 / 70.92 (+0.58%) | 115.77 / 116.76 (+0.85%) |
| 100 | 171.22 / 171.67 (+0.26%) | 136.27 / 136.61 (+0.25%) | 218.76 / 219.60 (+0.38%) |
| linearity, 2 to 100 nA (%) | 1.67 / 1.82 | 1.38 / 1.51 | 2.10 / 2.30 |

The model agrees with the extracted channel within 1.8% from 2 to 100 nA. The comparator's real overdrive grows less than linearly with the slope, so the straight line through the 20 nA and 100 nA points is exact there, reads low between them (the model fires early at 50 nA) and high at slow slopes. At 2 nA the model is 0.9 to 1.8% slow, which fits a static offset of the line (-1.8 mV at tt) that is less negative than the comparator's (-4.5 mV at 2 nA on the schematic, comparator bench). The comparator was not measured at 2 nA on the extracted channel. Above 100 nA the model extrapolates the same line.

The onset is the least input that gives a whole spike within 5 ms, the window of the no-fire row, found by 14 bisection steps on the model (a last bracket below 1 pA). The static onset is leak(vth + vos) / gain, which a run without end would approach.

| Code | tt, 5 ms / static (nA) | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 1.063 / 0.966 | 1.084 / 0.964 | 1.048 / 0.972 |
| 2 | 2.031 / 1.937 | 2.043 / 1.937 | 2.029 / 1.947 |
| 3 | 3.001 / 2.904 | 3.002 / 2.901 | 3.014 / 2.918 |
| 4 | 3.991 / 3.896 | 3.985 / 3.897 | 4.020 / 3.916 |
| 5 | 4.963 / 4.862 | 4.947 / 4.861 | 5.008 / 4.888 |
| 6 | 5.937 / 5.834 | 5.913 / 5.834 | 5.996 / 5.863 |
| 7 | 6.910 / 6.800 | 6.876 / 6.798 | 6.984 / 6.835 |

## What the model leaves out

- Supply. Nothing in the model depends on VDD but the SPIKE swing, so it says nothing about the ripple and supply-step rows.
- Temperature within a corner. The parameters are fitted at the corner's temperature. Only U_T in the leak follows the simulator's temperature.
- Mismatch. The model has one set of parameters per corner.
- Power-up. The input line (about 1.5 pF), the bias line and the VTH filter settle at once in the model, so the first spikes after a supply ramp come too early.
- The leak above 0.20 V, which is extrapolated from the two levels of the fit. At ff_hot the slopes come out negative, although on the schematic the leg current rises with MEM above 0.1 V, so the model's leak near VTH may read a few % low there, and the onsets with it.
- The charge that the reset switch takes from MEM at the release (about 0.3 mV, 0.02 to 0.03 us of the period at 20 nA), and the kickback on VTH as a dynamic. Both are folded into thold and vos as measured.
- The comparator's second reset path, which holds MEM at VSS while FIRE stays high after the pulse. The model gives no second spike in that case, but lets MEM run.
- The supply current of the comparator's pull-up branch and of switching. At 20 nA the model draws idd plus 2 x 20 nA, about 0.75 uA at tt, against 0.866 uA in the power bench on the extracted channel.
- The IIN pin below 20 nA and the slope of the IBIAS pin, which are not fitted.

## What was run and what was not

- Run: the model bench at tt, ss_cold and ff_hot, alone and in `make model_transfer`, which also ran the transfer bench at the three corners on the extracted channel, and the model's sweeps. The figures above come from those runs. A scratch run of the rate deck at tt with MEM and FIRE saved gave the breakdown of the error at 20 nA.
- The model tests (tests/test_model.py) fit synthetic runs made from the model's own equations and check that the parameters come back, run the compiled model at 20 nA and 0.5 nA against the period of its equations, and check that a missing, truncated or garbled run or a failed simulation fails the fit.
- Run once on the schematic at tt: the model bench with `--schematic`, which fitted the model to the schematic and met the row there too (39.357 kHz on the transistors, 39.483 kHz on the model, 0.32%, with tcmp 0.178 us, vos -2.98 mV, thold 0.127 us and cm 1.626 pF).
- Not run: the model at the crossings of the ranges, the schematic fit at ss_cold and ff_hot, and any bench but rate and transfer against the model.
