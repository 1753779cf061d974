# Sizing

The OTA is sized by code from a device model that is fitted to ngspice sweeps of the kit's low-voltage transistors. This document gives the model, its fitted parameters and errors, the gate capacitance tables and the cross-checks of both. The method follows the EKV-gm/ID procedure of the paper MATLAB-Assisted EKV-gm/ID Design Procedure for Two-Stage Miller-Compensated CMOS OTAs Starting from Closed-Loop Specifications (Journal of Low Power Electronics and Applications), section on the EKV-based compact model and the gm/ID extraction.

Every figure below was printed by `python -m sg13analog.sizing.ekv` or `python -m sg13analog.sizing.cgg_check` at commit d2a6e04 on the committed sweeps, and again at bdae070 with the same figures. The plots were written by `python doc/figures/device_model.py` at commit bdae070.

## Device model

### Sweeps

`make sweeps` runs `python -m sg13analog.sizing.sweep`, which sweeps one `sg13_lv_nmos` and one `sg13_lv_pmos` of W = 10 um in one finger at each length and corner below. Each device has its own run folder under `build/sweeps/` and one ngspice thread, and four runs go side by side (`make sweeps SWEEP_JOBS=N` changes that). The CSV files are written to `tests/cases/sweeps/`, one per type, corner and length, and are committed. `make sweeps` is not part of CI. A second run wrote the same 32 files byte for byte.

| quantity | values |
|---|---|
| lengths | 0.13, 0.3 (reference), 0.5 and 1.0 um |
| corners | tt at 27 C, ss at 125 C (`ss_hot`), ff at -40 C (`ff_cold`), ss at -40 C (`ss_cold`) |
| VGS sweeps | \|VGS\| from 0 to 1.32 V in 10 mV steps at \|VDS\| = 0.3, 0.6 and 1.2 V |
| VDS sweeps | \|VDS\| from 0 to 1.32 V in 20 mV steps at \|VGS\| = 0.4, 0.6 and 0.8 V |
| recorded | I_D and the PSP operating-point variables gm, gds, cgg, cgd, cgsol and cgdol |

Source and bulk sit at 0 V. A pmos is driven with its gate and drain below them, and its columns hold magnitudes. Each file starts with a line saying that `make sweeps` wrote it and a line naming the device, corner, temperature and size, and it ends with the number of rows, so a file cut short is refused by name.

### Model

The model is charge-based EKV per micron of width at the reference length and \|VDS\| = 0.6 V:

| symbol | expression |
|---|---|
| v | (VGS - VTH) / (n U_T) |
| q | the root of 2q + ln q = v, that is W0(2e^v)/2 with W0 the Lambert function |
| u | (θ · 2 n U_T q)^β |
| I_D/W | I_s q (1 + q)^(α-1) / (1 + u)^(1/β) |
| gm/ID | q/(2q + 1) · [1/q + (α - 1)/(1 + q) - u/(q(1 + u))] / (n U_T) |

With α = 2 and θ = 0 the current is the EKV form I_s(q² + q). The exponent α sets how the current grows with the inversion level, θ is the mobility degradation in 1/V (2 n U_T q is VGS - VTH in strong inversion), and β sets how sharply the current is compressed at high overdrive. In weak inversion q tends to e^v, so gm/ID tends to 1/(n U_T) whatever α, β and θ are. The paper's summary names these parameters but does not print its equations, so the expressions above are this project's own.

The six parameters are fitted with SciPy's `least_squares` to the logarithmic errors of I_D/W, gm/W and gm/ID together, on every second point of the VGS sweep at \|VDS\| = 0.6 V. The fit range starts just above the highest gm/ID of the sweep, below which gate and junction leakage set the current, and ends at gm/ID = 3 1/V. The points between the fitted ones are not used by the fit. They were not kept apart from the whole study, though, because the model's form and the fit range were chosen while the errors on all points were in view. The fit is started from 18 points and the lowest cost is kept. The errors are judged over the design region, gm/ID from 5 to 20 1/V on the same side of the peak, where each of the three quantities must stay within 5%.

### Fitted parameters

Reference length L = 0.3 um. I_s is per micron of width.

| type | corner | n | VTH (V) | θ (1/V) | α | β | I_s (uA/um) | 1/(n U_T) (1/V) | highest gm/ID of the sweep (1/V) |
|---|---|---|---|---|---|---|---|---|---|
| nmos | tt | 1.2403 | 0.2852 | 1.4940 | 2.0986 | 3.4917 | 1.8893 | 31.17 | 30.55 |
| nmos | ss_hot | 1.1936 | 0.2605 | 1.3897 | 2.0780 | 3.8420 | 1.9767 | 24.42 | 23.83 |
| nmos | ff_cold | 1.2842 | 0.2805 | 1.5723 | 2.0962 | 3.7660 | 1.6567 | 38.76 | 38.05 |
| nmos | ss_cold | 1.2137 | 0.3755 | 1.6341 | 2.0588 | 3.3095 | 1.4629 | 41.01 | 40.28 |
| pmos | tt | 1.2604 | 0.3986 | 1.3593 | 1.8815 | 4.5430 | 0.8192 | 30.68 | 30.02 |
| pmos | ss_hot | 1.2595 | 0.3879 | 1.2887 | 1.9075 | 3.9882 | 1.0256 | 23.14 | 22.71 |
| pmos | ff_cold | 1.2873 | 0.3818 | 1.4295 | 1.8549 | 5.4713 | 0.6980 | 38.66 | 37.68 |
| pmos | ss_cold | 1.2221 | 0.4705 | 1.3957 | 1.8477 | 5.3773 | 0.6046 | 40.73 | 39.58 |

The highest gm/ID of each sweep lies 1.8 to 2.8% below 1/(n U_T), because the device's slope factor is not constant in weak inversion and leakage sets in below the peak. The fitted nmos VTH at ss_hot is below the one at tt, so below about 0.38 V the nmos at ss_hot carries more current than at tt for the same VGS, and above it less (0.73 times at 0.6 V).

### Errors at the reference length

Largest relative error over the design region, in percent.

| type | corner | I_D/W | gm/W | gm/ID | I_D/W, not fitted | gm/W, not fitted | gm/ID, not fitted |
|---|---|---|---|---|---|---|---|
| nmos | tt | 0.99 | 1.13 | 1.22 | 0.99 | 1.13 | 1.22 |
| nmos | ss_hot | 1.00 | 1.63 | 1.25 | 1.00 | 1.63 | 1.25 |
| nmos | ff_cold | 0.58 | 1.22 | 1.30 | 0.58 | 1.22 | 1.30 |
| nmos | ss_cold | 0.65 | 1.37 | 1.44 | 0.65 | 1.33 | 1.43 |
| pmos | tt | 0.58 | 0.58 | 0.61 | 0.58 | 0.57 | 0.61 |
| pmos | ss_hot | 0.32 | 0.52 | 0.38 | 0.32 | 0.51 | 0.35 |
| pmos | ff_cold | 0.76 | 1.07 | 1.14 | 0.76 | 1.07 | 1.14 |
| pmos | ss_cold | 0.83 | 1.15 | 1.22 | 0.62 | 1.15 | 1.20 |

The last three columns cover only the points that the fit did not use. The largest error at the reference length is 1.63% (nmos ss_hot, gm/W), against the 5% limit. pytest runs the same fit on the committed sweeps and fails when any of these errors, or an own fit's error at another length, passes 5%.

![nmos at tt: sweep and model](figures/ekv_nmos_tt.png)

![pmos at tt: sweep and model](figures/ekv_pmos_tt.png)

Outside the fit range the model parts from the sweep. Near VGS = 0 it levels at 1/(n U_T) while the sweep's gm/ID falls with leakage. Above 1.0 V the model's gm/W differs from the sweep by up to 11.5% for the pmos at tt and 20.5% at ff_cold (at 1.32 V), and by up to 8.4% for the nmos (ss_hot). Neither lies in the design region, and the fit must not be used there.

### Other lengths

The method fits one reference device per type, so the model was held against the sweeps at the other lengths in three ways, and then each length was given its own fit. The table gives the largest error over the four corners and the three quantities.

| type | L (um) | reference scaled by W/L | VTH and I_s fitted again | VTH, I_s and n fitted again | own fit |
|---|---|---|---|---|---|
| nmos | 0.13 | 890% (ss_cold, I_D/W) | 27.7% (ff_cold, gm/W) | 10.3% (ff_cold, gm/W) | 2.41% (ff_cold, gm/ID) |
| nmos | 0.5 | 62.5% (ss_cold, I_D/W) | 4.7% (ff_cold, I_D/W) | 2.2% (ss_hot, gm/W) | 1.25% (ss_hot, gm/W) |
| nmos | 1.0 | 86.0% (ss_cold, I_D/W) | 6.8% (ff_cold, I_D/W) | 2.6% (ss_hot, gm/W) | 0.92% (ss_cold, gm/ID) |
| pmos | 0.13 | 145% (ss_cold, I_D/W) | 12.0% (ff_cold, I_D/W) | 2.9% (ss_hot, gm/W) | 1.34% (ss_cold, gm/ID) |
| pmos | 0.5 | 28.1% (ff_cold, I_D/W) | 4.6% (ff_cold, I_D/W) | 1.3% (ss_cold, gm/W) | 0.94% (ss_cold, gm/ID) |
| pmos | 1.0 | 45.8% (ff_cold, I_D/W) | 6.8% (ff_cold, I_D/W) | 1.7% (ss_cold, gm/W) | 0.63% (ss_cold, gm/ID) |

Scaling by W/L alone fails at every length, because VTH changes with length. At 0.13 um the nmos VTH is about 0.1 V above the reference and the slope factor rises to 1.34 at tt, so the weak-inversion current is several times lower than the scaled model gives. With VTH, I_s and n fitted per length and α, β and θ kept from the reference, only the nmos at 0.13 um stays above 5%. Sizing therefore reads the own fit of each swept length (`ekv.model(kind, corner, length)`), which is within 2.41% everywhere, and a length that was not swept is refused. The length-scaling miss stays in `signoff/pending` as `study:ekv_fit:length_scaling` with its best figure.

The Early voltage of each length is taken from its own sweep as V_A = I_D/gds at \|VDS\| = 0.6 V (`ekv.early_voltage`). At gm/ID = 10 1/V:

| type | corner | 0.13 um | 0.3 um | 0.5 um | 1.0 um |
|---|---|---|---|---|---|
| nmos | tt | 1.93 V | 2.33 V | 2.69 V | 3.29 V |
| nmos | ss_hot | 1.64 V | 2.00 V | 2.35 V | 2.93 V |
| nmos | ff_cold | 2.21 V | 2.57 V | 2.90 V | 3.49 V |
| nmos | ss_cold | 2.35 V | 2.55 V | 2.86 V | 3.44 V |
| pmos | tt | 1.65 V | 5.37 V | 8.30 V | 13.71 V |
| pmos | ss_hot | 1.73 V | 6.13 V | 9.74 V | 16.26 V |
| pmos | ff_cold | 1.60 V | 4.93 V | 7.50 V | 12.31 V |
| pmos | ss_cold | 1.55 V | 4.86 V | 7.47 V | 12.36 V |

The nmos Early voltage grows slowly with length (3.3 V at 1 um against 13.7 V for the pmos), so an nmos load gains little gain from a longer channel. A test holds `ekv.early_voltage` against the slope of the VDS sweep of the same device (pmos tt, 1 um, \|VGS\| = 0.6 V, where gm/ID is 7.5 1/V, between \|VDS\| = 0.5 and 0.7 V) within 10%.

### Gate capacitance

`sg13analog.sizing.caps` gives Cgg/W and Cgd/W against \|VGS\| at each swept length, corner and \|VDS\| from 0.3 to 1.2 V, read from the same sweeps. The PSP operating-point variables cgg and cgd hold the intrinsic part alone, and the overlap and fringe parts are reported apart as cgsol and cgdol. The tables therefore give Cgg = cgg + cgsol + cgdol and Cgd = cgd + cgdol. Values are interpolated linearly in VGS and between the three VDS sweeps, and a VDS outside 0.3 to 1.2 V, a VGS outside 0 to 1.32 V or a length that was not swept is refused.

![Cgg/W and Cgd/W against VGS at tt](figures/cgg_tt.png)

Between \|VGS\| = 1.32 V and 0 V, Cgg/W falls by a factor of about 1.5 at 0.13 um, 2.5 at 0.3 um and 4.7 at 1.0 um (nmos, tt). This is the drop in gate capacitance at moderate and weak inversion that the paper's section on parasitic capacitances asks the pole estimates to carry. In saturation Cgd is almost all overlap. For a 10 um nmos at 0.3 um and |VGS| = |VDS| = 0.6 V the intrinsic part is 0.22 fF of 6.27 fF.

### Cross-checks

| figure | first method | second method | result |
|---|---|---|---|
| I_D/W, gm/W, gm/ID | fitted model | sweep points the fit did not use | largest error on them 1.63% (nmos ss_hot, gm/W), limit 5% |
| Cgg | tables (cgg + cgsol + cgdol) | -Im(I_G)/ω of an AC run | nmos below 0.01%, pmos -0.02%, limit 5% |
| Cgd | tables (cgd + cgdol) | Im(I_G)/ω with the AC source on the drain | nmos and pmos below 0.01%, limit 5% |
| V_A | I_D/gds of the VGS sweep | slope of the VDS sweep | within 10% (pytest) |

The AC run (`sg13analog.sizing.cgg_check`, run by pytest in CI) biases W = 10 um, L = 0.3 um at tt with \|VGS\| = \|VDS\| = 0.6 V, a point of the sweeps, and runs one frequency of 1 MHz.

| type | Cgg, tables | Cgg, AC | Cgd, tables | Cgd, AC | operating-point cgg alone |
|---|---|---|---|---|---|
| nmos | 30.611 fF | 30.611 fF | 6.270 fF | 6.270 fF | 18.249 fF (-40.4%) |
| pmos | 29.002 fF | 29.008 fF | 4.881 fF | 4.881 fF | 18.967 fF (-34.6%) |

The operating-point variable cgg alone is 35 to 40% short of the gate's whole capacitance, so a node capacitance built on it alone would be low by as much.

### Limits of the model

- The sweeps use one finger of 10 um. The OTA's devices are drawn in narrower fingers, and narrow-width effects on VTH and on the current per micron were not swept.
- The model holds at \|VDS\| = 0.6 V. The drain voltage enters only through each length's Early voltage.
- The points that the fit did not use lie between fitted points on the same curve, so they check the interpolation and not a different bias.
- A corner that is not swept has no model. sf and fs at 27 C are not swept yet.
