# Threshold mismatch of nfet_01v8 and pfet_01v8

## Where the numbers come from

signoff simulates the kit's continuous model set. Every run deck includes `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice` and `models_fet.spice` from the same folder, and sets `MC_MM_SWITCH` (0 for nominal runs, 1 for mismatch samples) and `mismatch_factor = 1`. The matching constants are in the "Matching constants" block of models_global.spice:

| Parameter | Value | Comment in the card |
|---|---|---|
| sw_mm_vth0_sky130_fd_pr__nfet_01v8 | 3.356e-03 | Nmos VT |
| sw_mm_vth0_sky130_fd_pr__pfet_01v8 | 5.856e-03 | Pmos VT |

The block's own note says that the mismatch between two devices is the constant times sqrt(2 / dimension).

In models_fet.spice the constants enter as a threshold shift (delvto) on each instance:

- pfet_01v8: `delvto = {(global corner terms) + sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}`
- nfet_01v8: `swx_vth = {sw_vth0_... + sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult) + ...}`, then `delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}`

AGAUSS(0,1.0,1) is a unit normal draw, and l and w are in um (the runs set scale = 1e-6). Note that the threshold is the only parameter that varies. The oxide-thickness mismatch line is commented out in both devices, so the model has no current-factor mismatch.

## A_VT

For one device, sigma(VT) = A / sqrt(W L). For a pair, in the usual Pelgrom form sigma(dVT) = A_VT / sqrt(W L), A_VT is sqrt(2) times that:

| Device | A, one device (mV um) | A_VT, pair (mV um) |
|---|---|---|
| nfet_01v8 | 3.356 x F | 4.75 x F |
| pfet_01v8 | 5.856 | 8.28 |

F is the nfet's geometry factor from the delvto line, F = (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) with W and L in um. The pfet has none, because its mismatch term is added after the geometry product.

| nfet W/L (um) | F |
|---|---|
| 4/8 | 1.03 |
| 2/4 | 1.10 |
| 2/2 | 1.13 |
| 1/4 | 1.24 |
| 0.5/8 | 1.47 |

Narrow NMOS devices therefore match worse than the bare constant suggests. The 3.4 and 5.9 mV um quoted in the architecture are the single-device constants, so a pair needs the sqrt(2). The architecture's sizing (about 60 um2 per NMOS and 200 um2 per PMOS for 1.5% per mirror at gm/ID near 25) does include it. For example, 4.75 mV um / sqrt(60 um2) = 0.61 mV, which is 1.5% at 25 /V.

For a mirror, sigma(dI/I) = (gm/ID) sigma(dVT) in any inversion level, since only VT varies in the model.

The kit's other model set under `$PDK_ROOT/sky130A/libs.tech/ngspice` carries the same constants as `sky130_fd_pr__nfet_01v8__vth0_slope = 3.356e-03` and `sky130_fd_pr__pfet_01v8__vth0_slope = 5.856e-03` (in `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{n,p}fet_01v8__mismatch.corner.spice`), applied to vth0 as slope / sqrt(l w mult) in the binned cards. There some pfet bins (36 of the 108 in the tt card) and four nfet bins use `vth0_slope1 = 7.356e-03` instead. signoff does not simulate that set, and we use the continuous figures above.

## Monte-Carlo check

We ran one quick check through signoff at tt. A scratch deck held 100 diode-connected pairs per group, each device fed 1 uA, and printed the standard deviation of dVGS across the pairs. Because only VT varies, dVGS equals dVT. It ran as `signoff sim ... --samples 2` (seeds 1 and 2, since signoff refuses a single sample), one run per sample. The deck is not kept in the repository.

| Pair (W/L, um) | Expected sigma(dVT) (mV) | Seed 1 (mV) | Seed 2 (mV) | Both seeds, 200 pairs (mV) |
|---|---|---|---|---|
| nfet 2/2 | 2.68 | 2.66 | 2.75 | 2.70 |
| pfet 2/2 | 4.14 | 4.80 | 3.85 | 4.35 |
| nfet 0.5/8 | 3.50 | 3.40 | 3.24 | 3.32 |

With 200 pairs the estimate carries about 5% of sampling error, and all three groups agree with the cards within it. The mean dVGS was -0.31 and -0.33 mV (nfet 2/2), -0.12 and -0.15 mV (pfet 2/2) and -0.59 and -0.57 mV (nfet 0.5/8) in the two samples. Each mean is within two standard errors of zero, but the two seeds give nearly the same mean in every group, and we did not look into why.
