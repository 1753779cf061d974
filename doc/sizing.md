# Sizing

The OTA is sized by code from a device model that is fitted to ngspice sweeps of the kit's low-voltage transistors. This document gives the model, its fitted parameters and errors, the model at the finger widths that the layout draws, the gate capacitance tables, the devices' noise at 10 MHz, the closed-loop mapping of the OTA's figures, the noise-driven sizing of its input pair and the OTA's design point with its predictions at the seven corners, each with its cross-checks. The method follows the EKV-gm/ID procedure of the paper MATLAB-Assisted EKV-gm/ID Design Procedure for Two-Stage Miller-Compensated CMOS OTAs Starting from Closed-Loop Specifications (Journal of Low Power Electronics and Applications), section on the EKV-based compact model and the gm/ID extraction.

The figures of the device model were printed by `python -m sg13analog.sizing.ekv` or `python -m sg13analog.sizing.cgg_check` at commit d2a6e04 on the committed sweeps, and again at bdae070 with the same figures. The rows of sf and fs were printed at commit c5663a2, where the other rows printed the same figures. At commit ab4af41, with the sweeps in narrow fingers added, `ekv` printed the same figures again apart from two Early voltages that moved by 0.01 V (named in the table), and the section Finger width, the Early voltage at two drain voltages and the rows in 1 um fingers of the cross-checks were printed by `python -m sg13analog.sizing.finger_width` and `python -m sg13analog.sizing.cgg_check`. At commit 9c66068, with the nmos swept at L = 2, 3 and 4 um as well, `ekv`, `finger_width` and `cgg_check` printed the same figures again at the other lengths, and the rows at the new lengths in the sections Other lengths and Finger width, the new columns of the Early voltage and the rows at L = 3 um of the cross-checks come from that commit. The plots were written by `python doc/figures/device_model.py` at commit bdae070 and hold the four lengths of both types only. The sections Closed loop and Noise name their own commands.

## Device model

### Sweeps

`make sweeps` runs `python -m sg13analog.sizing.sweep`, which sweeps one `sg13_lv_nmos` and one `sg13_lv_pmos` of W = 10 um in one finger at each length and corner below. The nmos is also swept at L = 2, 3 and 4 um, the lengths from which the first-stage loads' length is chosen for the DC gain (Architecture, section Sizing), and the pmos is not. The same devices are swept again in the narrower fingers that the layout draws, 1, 2 and 4 um, each as four fingers (W = 4, 8 and 16 um), because the kit's DC current per micron depends on the finger width alone. Each device has its own run folder under `build/sweeps/` and one ngspice thread, and four runs go side by side (`make sweeps SWEEP_JOBS=N` changes that). The CSV files are written to `tests/cases/sweeps/`, one per type, corner, length and finger width (`nmos_tt_l0.50_f2um.csv`), and are committed. `make sweeps` is not part of CI. A second run on the code of commit ab4af41 wrote the same 192 files byte for byte, 11.99 MB in all, of which the 48 files in 10 um fingers take 2.99 MB. A run at commit 9c66068 wrote 264 files, the 192 of them byte for byte as before and 72 new ones at the new lengths, 18.38 MB in all, of which the 66 files in 10 um fingers take 4.59 MB. With the drain noise and the junction tables below it made 342 ngspice runs in 18 s with four side by side.

| quantity | values |
|---|---|
| lengths | 0.13, 0.3 (reference), 0.5 and 1.0 um for both types, and 2, 3 and 4 um for the nmos alone |
| finger widths | 10 um in one finger (reference), and 1, 2 and 4 um in four fingers |
| corners | tt at 27 C, ss at 125 C (`ss_hot`), ff at -40 C (`ff_cold`), ss at -40 C (`ss_cold`), sf and fs at 27 C |
| VGS sweeps | \|VGS\| from 0 to 1.32 V in 10 mV steps at \|VDS\| = 0.3, 0.6 and 1.2 V |
| VDS sweeps | \|VDS\| from 0 to 1.32 V in 20 mV steps at \|VGS\| = 0.4, 0.6 and 0.8 V |
| recorded | I_D and the PSP operating-point variables gm, gds, cgg, cgd, cgsol and cgdol |

Source and bulk sit at 0 V. A pmos is driven with its gate and drain below them, and its columns hold magnitudes. Each file starts with a line saying that `make sweeps` wrote it and a line naming the device, corner, temperature, size, finger count and finger width, and it ends with the number of rows, so a file cut short is refused by name.

### Model

The model is charge-based EKV per micron of width at \|VDS\| = 0.6 V, fitted at the reference length and, in the sections below, at each other length and finger width:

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
| nmos | sf | 1.2198 | 0.3100 | 1.5090 | 2.0862 | 3.4082 | 1.8382 | 31.70 | 31.10 |
| nmos | fs | 1.2470 | 0.2623 | 1.5031 | 2.0960 | 3.6006 | 1.9610 | 31.00 | 30.38 |
| pmos | tt | 1.2604 | 0.3986 | 1.3593 | 1.8815 | 4.5430 | 0.8192 | 30.68 | 30.02 |
| pmos | ss_hot | 1.2595 | 0.3879 | 1.2887 | 1.9075 | 3.9882 | 1.0256 | 23.14 | 22.71 |
| pmos | ff_cold | 1.2873 | 0.3818 | 1.4295 | 1.8549 | 5.4713 | 0.6980 | 38.66 | 37.68 |
| pmos | ss_cold | 1.2221 | 0.4705 | 1.3957 | 1.8477 | 5.3773 | 0.6046 | 40.73 | 39.58 |
| pmos | sf | 1.2749 | 0.3764 | 1.3661 | 1.8809 | 4.6071 | 0.8596 | 30.33 | 29.74 |
| pmos | fs | 1.2470 | 0.4207 | 1.3349 | 1.8827 | 4.5172 | 0.7880 | 31.00 | 30.35 |

The highest gm/ID of each sweep lies 1.8 to 2.8% below 1/(n U_T), because the device's slope factor is not constant in weak inversion and leakage sets in below the peak. The fitted nmos VTH at ss_hot is below the one at tt, so below about 0.38 V the nmos at ss_hot carries more current than at tt for the same VGS, and above it less (0.73 times at 0.6 V).

### Errors at the reference length

Largest relative error over the design region, in percent.

| type | corner | I_D/W | gm/W | gm/ID | I_D/W, not fitted | gm/W, not fitted | gm/ID, not fitted |
|---|---|---|---|---|---|---|---|
| nmos | tt | 0.99 | 1.13 | 1.22 | 0.99 | 1.13 | 1.22 |
| nmos | ss_hot | 1.00 | 1.63 | 1.25 | 1.00 | 1.63 | 1.25 |
| nmos | ff_cold | 0.58 | 1.22 | 1.30 | 0.58 | 1.22 | 1.30 |
| nmos | ss_cold | 0.65 | 1.37 | 1.44 | 0.65 | 1.33 | 1.43 |
| nmos | sf | 0.95 | 1.19 | 1.29 | 0.78 | 1.18 | 1.29 |
| nmos | fs | 0.89 | 1.06 | 1.14 | 0.89 | 1.06 | 1.14 |
| pmos | tt | 0.58 | 0.58 | 0.61 | 0.58 | 0.57 | 0.61 |
| pmos | ss_hot | 0.32 | 0.52 | 0.38 | 0.32 | 0.51 | 0.35 |
| pmos | ff_cold | 0.76 | 1.07 | 1.14 | 0.76 | 1.07 | 1.14 |
| pmos | ss_cold | 0.83 | 1.15 | 1.22 | 0.62 | 1.15 | 1.20 |
| pmos | sf | 0.62 | 0.62 | 0.66 | 0.62 | 0.62 | 0.65 |
| pmos | fs | 0.59 | 0.62 | 0.65 | 0.54 | 0.61 | 0.65 |

The last three columns cover only the points that the fit did not use. The largest error at the reference length is 1.63% (nmos ss_hot, gm/W), against the 5% limit. pytest runs the same fit on the committed sweeps and fails when any of these errors, or an own fit's error at another length, passes 5%.

![nmos at tt: sweep and model](figures/ekv_nmos_tt.png)

![pmos at tt: sweep and model](figures/ekv_pmos_tt.png)

Outside the fit range the model parts from the sweep. Near VGS = 0 it levels at 1/(n U_T) while the sweep's gm/ID falls with leakage. Above 1.0 V the model's gm/W differs from the sweep by up to 11.5% for the pmos at tt and 20.5% at ff_cold (at 1.32 V), and by up to 8.4% for the nmos (ss_hot). Neither lies in the design region, and the fit must not be used there.

### Other lengths

The method fits one reference device per type, so the model was held against the sweeps at the other lengths in three ways, and then each length was given its own fit. The table gives the largest error over the six corners and the three quantities. sf and fs set none of these largest figures.

| type | L (um) | reference scaled by W/L | VTH and I_s fitted again | VTH, I_s and n fitted again | own fit |
|---|---|---|---|---|---|
| nmos | 0.13 | 890% (ss_cold, I_D/W) | 27.7% (ff_cold, gm/W) | 10.3% (ff_cold, gm/W) | 2.41% (ff_cold, gm/ID) |
| nmos | 0.5 | 62.5% (ss_cold, I_D/W) | 4.7% (ff_cold, I_D/W) | 2.2% (ss_hot, gm/W) | 1.25% (ss_hot, gm/W) |
| nmos | 1.0 | 86.0% (ss_cold, I_D/W) | 6.8% (ff_cold, I_D/W) | 2.6% (ss_hot, gm/W) | 0.92% (ss_cold, gm/ID) |
| nmos | 2.0 | 93.3% (ss_cold, I_D/W) | 7.8% (ff_cold, I_D/W) | 3.8% (ss_cold, gm/W) | 0.80% (ss_cold, gm/ID) |
| nmos | 3.0 | 96.1% (ss_cold, I_D/W) | 7.3% (ff_cold, I_D/W) | 4.0% (ss_cold, gm/W) | 0.67% (ss_cold, gm/ID) |
| nmos | 4.0 | 103% (ss_cold, gm/ID) | 8.3% (ff_cold, I_D/W) | 4.2% (ss_cold, gm/W) | 0.63% (ff_cold, gm/ID) |
| pmos | 0.13 | 145% (ss_cold, I_D/W) | 12.0% (ff_cold, I_D/W) | 2.9% (ss_hot, gm/W) | 1.34% (ss_cold, gm/ID) |
| pmos | 0.5 | 28.1% (ff_cold, I_D/W) | 4.6% (ff_cold, I_D/W) | 1.3% (ss_cold, gm/W) | 0.94% (ss_cold, gm/ID) |
| pmos | 1.0 | 45.8% (ff_cold, I_D/W) | 6.8% (ff_cold, I_D/W) | 1.7% (ss_cold, gm/W) | 0.63% (ss_cold, gm/ID) |

Scaling by W/L alone fails at every length, because VTH changes with length. At 0.13 um the nmos VTH is about 0.1 V above the reference and the slope factor rises to 1.34 at tt, so the weak-inversion current is several times lower than the scaled model gives. Above 1 um the nmos VTH keeps falling with length, to 0.206, 0.198 and 0.193 V at L = 2, 3 and 4 um at tt against 0.285 V at the reference, and θ falls from 1.49 to 1.03 1/V. With VTH, I_s and n fitted per length and α, β and θ kept from the reference, only the nmos at 0.13 um stays above 5%; the new lengths stay within 4.2% that way. Sizing therefore reads the own fit of each swept length (`ekv.model(kind, corner, length, finger_um=...)`), which is within 2.41% everywhere in 10 um fingers and within 0.80% at the new lengths, and a length that was not swept is refused: the nmos at 2.5 um and the pmos at 2, 3 and 4 um have no model. The length-scaling miss stays in `signoff/pending` as `study:ekv_fit:length_scaling` with its best figure.

The Early voltage V_A = I_D/gds is read from each device's own sweeps at its own drain voltage (`ekv.early_voltage(kind, corner, length, gm_id, vds, finger_um=...)`). gds/I_D is taken at the given gm/ID along the VGS sweeps at \|VDS\| = 0.3, 0.6 and 1.2 V and interpolated linearly between the two around the device's \|VDS\|, and a drain voltage outside 0.3 to 1.2 V is refused. At gm/ID = 10 1/V and \|VDS\| = 0.6 V in 10 um fingers:

| type | corner | 0.13 um | 0.3 um | 0.5 um | 1.0 um | 2 um | 3 um | 4 um |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | 1.93 V | 2.33 V | 2.69 V | 3.29 V | 4.04 V | 4.55 V | 4.96 V |
| nmos | ss_hot | 1.64 V | 2.00 V | 2.35 V | 2.92 V (2.93 V before commit ab4af41) | 3.63 V | 4.10 V | 4.47 V |
| nmos | ff_cold | 2.21 V | 2.57 V | 2.90 V | 3.49 V | 4.26 V | 4.78 V | 5.20 V |
| nmos | ss_cold | 2.35 V | 2.55 V | 2.86 V | 3.44 V | 4.20 V | 4.72 V | 5.13 V |
| nmos | sf | 1.99 V | 2.33 V | 2.68 V | 3.27 V | 4.02 V | 4.53 V | 4.93 V |
| nmos | fs | 1.93 V | 2.35 V | 2.71 V | 3.31 V | 4.07 V | 4.58 V | 4.98 V |
| pmos | tt | 1.65 V | 5.37 V | 8.30 V | 13.71 V | - | - | - |
| pmos | ss_hot | 1.73 V | 6.13 V | 9.74 V | 16.26 V | - | - | - |
| pmos | ff_cold | 1.60 V | 4.92 V (4.93 V before commit ab4af41) | 7.50 V | 12.31 V | - | - | - |
| pmos | ss_cold | 1.55 V | 4.86 V | 7.47 V | 12.36 V | - | - | - |
| pmos | sf | 1.66 V | 5.39 V | 8.31 V | 13.70 V | - | - | - |
| pmos | fs | 1.64 V | 5.35 V | 8.29 V | 13.72 V | - | - | - |

The nmos Early voltage grows slowly with length (3.3 V at 1 um and 4.96 V at 4 um at tt, against 13.7 V for the pmos at 1 um): four times the length beyond 1 um gives 1.5 times the Early voltage, so a longer nmos load raises the first stage's output resistance only slowly. The pmos is not swept beyond 1 um, so it has no column there. A test holds `ekv.early_voltage` against the slope of the VDS sweep of the same device (pmos tt, 1 um, \|VGS\| = 0.6 V, where gm/ID is 7.5 1/V, between \|VDS\| = 0.5 and 0.7 V) within 10%, and a second test does the same at \|VDS\| = 0.3 V for an nmos of L = 0.5 um in 1 um fingers (\|VGS\| = 0.6 V, slope between 0.26 and 0.34 V) and at 0.6 V for an nmos of L = 3 um in 1 um fingers (slope between 0.5 and 0.7 V). A fresh ngspice run of the L = 3 um device holds the table as well (section Cross-checks). The OTA's devices sit between 0.3 and 0.5 V, where the Early voltage is well below its figure at 0.6 V (section Finger width). The two values in the table that carry an older figure moved when the interpolation changed from V_A to gds/I_D.

### Finger width

The layout draws narrower fingers than the reference, and the kit's narrow-width effects are large. Every type, length and corner is therefore also fitted in fingers of 1, 2 and 4 um, with the same form, fit points and design region as in 10 um fingers. Each of these 198 fits (seven nmos lengths and four pmos lengths, six corners, three finger widths) is started once from the fit of the same length in 10 um fingers. The finger width is a keyword argument of `ekv.model`, `ekv.early_voltage` and the capacitance tables without a default, so no caller falls back to the 10 um finger, and a finger width or length that was not swept is refused with the swept ones named. `ekv.covers(kind, length, finger_um)` says whether the model knows a device. Every table of this section was printed by `python -m sg13analog.sizing.finger_width` at commit ab4af41, and again at commit 9c66068 with the same rows at the old lengths and the rows of the nmos at L = 2, 3 and 4 um added; the table of the fits at the new lengths is read from the lines that `python -m sg13analog.sizing.ekv` prints for each fit at that commit.

At equal gm/ID a narrow nmos needs a higher VGS and carries less current per micron, and a narrow pmos keeps its VGS and carries more. The table gives each shift from the 10 um finger at tt and \|VDS\| = 0.6 V, and the largest shift over the six corners and three finger widths.

| type | L (um) | gm/ID (1/V) | dVGS 1 um (mV) | dI/W 1 um | dVGS 2 um (mV) | dI/W 2 um | dVGS 4 um (mV) | dI/W 4 um | largest dVGS, all corners | largest dI/W, all corners |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos | 0.13 | 8 | +35.2 | -14.8% | +26.5 | -10.3% | +16.4 | -5.9% | +41.3 mV (ss_hot in 1 um) | -16.0% (ff_cold in 1 um) |
| nmos | 0.13 | 12 | +33.2 | -16.5% | +25.1 | -11.5% | +15.8 | -6.4% | +38.5 mV (ss_hot in 1 um) | -17.0% (ff_cold in 1 um) |
| nmos | 0.13 | 16 | +32.1 | -17.7% | +24.6 | -12.0% | +15.7 | -6.5% | +37.5 mV (ss_cold in 1 um) | -17.8% (fs in 1 um) |
| nmos | 0.3 | 8 | +33.6 | -8.8% | +27.9 | -6.4% | +18.4 | -3.8% | +40.0 mV (ss_hot in 1 um) | -11.4% (ss_cold in 1 um) |
| nmos | 0.3 | 12 | +32.8 | -9.6% | +27.3 | -7.0% | +18.0 | -4.2% | +39.2 mV (ss_cold in 1 um) | -12.0% (ss_cold in 1 um) |
| nmos | 0.3 | 16 | +32.2 | -10.4% | +26.9 | -7.4% | +17.7 | -4.6% | +38.8 mV (ss_cold in 1 um) | -12.6% (ss_cold in 1 um) |
| nmos | 0.5 | 8 | +32.7 | -6.8% | +27.9 | -5.0% | +18.6 | -3.1% | +39.4 mV (ss_hot in 1 um) | -9.8% (ss_cold in 1 um) |
| nmos | 0.5 | 12 | +32.0 | -7.4% | +27.2 | -5.7% | +18.1 | -3.5% | +38.7 mV (ss_hot in 1 um) | -10.3% (ss_cold in 1 um) |
| nmos | 0.5 | 16 | +31.4 | -8.1% | +26.7 | -6.3% | +17.9 | -3.9% | +38.3 mV (ss_cold in 1 um) | -10.8% (ss_cold in 1 um) |
| nmos | 1 | 8 | +31.8 | -5.3% | +27.7 | -4.1% | +18.6 | -2.6% | +38.9 mV (ss_hot in 1 um) | -8.4% (ss_cold in 1 um) |
| nmos | 1 | 12 | +31.4 | -5.7% | +27.2 | -4.5% | +18.3 | -2.9% | +38.6 mV (ss_hot in 1 um) | -8.7% (ss_cold in 1 um) |
| nmos | 1 | 16 | +30.9 | -6.3% | +26.8 | -5.0% | +18.0 | -3.3% | +38.0 mV (ss_hot in 1 um) | -9.1% (ss_cold in 1 um) |
| nmos | 2 | 8 | +31.4 | -4.5% | +27.5 | -3.6% | +18.6 | -2.3% | +38.6 mV (ss_hot in 1 um) | -7.6% (ss_cold in 1 um) |
| nmos | 2 | 12 | +31.0 | -4.9% | +27.1 | -3.9% | +18.3 | -2.6% | +38.4 mV (ss_hot in 1 um) | -7.9% (ss_cold in 1 um) |
| nmos | 2 | 16 | +30.5 | -5.5% | +26.8 | -4.4% | +18.1 | -2.9% | +37.8 mV (ss_hot in 1 um) | -8.3% (ss_cold in 1 um) |
| nmos | 3 | 8 | +31.2 | -4.3% | +27.5 | -3.4% | +18.6 | -2.2% | +38.5 mV (ss_hot in 1 um) | -7.3% (ss_cold in 1 um) |
| nmos | 3 | 12 | +30.8 | -4.6% | +27.1 | -3.7% | +18.4 | -2.5% | +38.3 mV (ss_hot in 1 um) | -7.6% (ss_cold in 1 um) |
| nmos | 3 | 16 | +30.5 | -5.1% | +26.8 | -4.2% | +18.1 | -2.8% | +37.7 mV (ss_hot in 1 um) | -8.0% (ss_cold in 1 um) |
| nmos | 4 | 8 | +31.1 | -4.1% | +27.5 | -3.3% | +18.6 | -2.1% | +38.4 mV (ss_hot in 1 um) | -7.3% (ss_cold in 1 um) |
| nmos | 4 | 12 | +30.7 | -4.5% | +27.1 | -3.7% | +18.4 | -2.4% | +38.2 mV (ss_hot in 1 um) | -7.5% (ss_cold in 1 um) |
| nmos | 4 | 16 | +30.3 | -5.0% | +26.7 | -4.2% | +18.1 | -2.7% | +37.6 mV (ss_hot in 1 um) | -7.8% (ss_cold in 1 um) |
| pmos | 0.13 | 8 | +7.6 | +4.3% | +2.9 | +2.9% | +0.9 | +1.4% | +11.0 mV (ss_cold in 1 um) | +6.0% (ss_hot in 1 um) |
| pmos | 0.13 | 12 | +4.7 | +1.4% | +1.6 | +1.6% | +0.4 | +1.0% | +8.8 mV (ss_cold in 1 um) | +3.0% (ss_cold in 1 um) |
| pmos | 0.13 | 16 | +2.1 | -2.2% | +0.5 | -0.0% | +0.0 | +0.4% | +7.3 mV (ss_cold in 1 um) | -3.2% (sf in 1 um) |
| pmos | 0.3 | 8 | +1.2 | +10.8% | -0.1 | +6.0% | -0.2 | +2.6% | +3.9 mV (ss_cold in 1 um) | +11.4% (ss_cold in 1 um) |
| pmos | 0.3 | 12 | +0.3 | +9.9% | -0.4 | +5.7% | -0.4 | +2.5% | +3.0 mV (ss_cold in 1 um) | +10.4% (ss_cold in 1 um) |
| pmos | 0.3 | 16 | -0.5 | +8.6% | -0.7 | +5.2% | -0.5 | +2.3% | -2.8 mV (ff_cold in 1 um) | +9.5% (ss_cold in 1 um) |
| pmos | 0.5 | 8 | -0.6 | +12.4% | -0.8 | +6.7% | -0.5 | +2.9% | -3.2 mV (ff_cold in 1 um) | +12.9% (ff_cold in 1 um) |
| pmos | 0.5 | 12 | -1.2 | +11.7% | -1.1 | +6.4% | -0.6 | +2.8% | -3.9 mV (ff_cold in 1 um) | +12.2% (ff_cold in 1 um) |
| pmos | 0.5 | 16 | -1.7 | +11.0% | -1.3 | +6.1% | -0.7 | +2.7% | -4.3 mV (ff_cold in 1 um) | +11.5% (ss_cold in 1 um) |
| pmos | 1 | 8 | -1.9 | +13.3% | -1.4 | +7.1% | -0.7 | +3.1% | -5.0 mV (ff_cold in 1 um) | +14.2% (ff_cold in 1 um) |
| pmos | 1 | 12 | -2.2 | +13.0% | -1.5 | +7.0% | -0.8 | +3.0% | -5.5 mV (ff_cold in 1 um) | +13.6% (ff_cold in 1 um) |
| pmos | 1 | 16 | -2.4 | +12.7% | -1.6 | +6.9% | -0.8 | +3.0% | -5.8 mV (ff_cold in 1 um) | +13.2% (ff_cold in 1 um) |

The nmos shift in VGS is nearly the same at every length and gm/ID, about 31 to 32 mV in 1 um fingers, 27 mV in 2 um and 18 mV in 4 um at tt, and up to 41.3 mV at ss_hot. A threshold shift of that kind costs more current at short length, where the current per micron falls by up to 17.8% (L = 0.13 um, 1 um fingers). The pmos moves by a few millivolts only, apart from L = 0.13 um, and its current per micron rises by up to 14.2%. A design point sized on the 10 um finger would therefore carry a wrong current per micron into every width and a wrong VGS into the headroom budget of every nmos.

Capacitance per micron in fF/um at \|VGS\| = \|VDS\| = 0.6 V and tt:

| type | L (um) | Cgg/W 1 um | Cgd/W 1 um | Cgg/W 2 um | Cgd/W 2 um | Cgg/W 4 um | Cgd/W 4 um | Cgg/W 10 um | Cgd/W 10 um |
|---|---|---|---|---|---|---|---|---|---|
| nmos | 0.13 | 1.306 | 0.462 | 1.309 | 0.459 | 1.314 | 0.458 | 1.624 | 0.608 |
| nmos | 0.3 | 2.746 | 0.483 | 2.739 | 0.478 | 2.744 | 0.476 | 3.061 | 0.627 |
| nmos | 0.5 | 4.405 | 0.492 | 4.386 | 0.484 | 4.385 | 0.481 | 4.701 | 0.632 |
| nmos | 1 | 8.548 | 0.505 | 8.501 | 0.493 | 8.488 | 0.488 | 8.798 | 0.639 |
| nmos | 2 | 16.861 | 0.521 | 16.757 | 0.504 | 16.720 | 0.498 | 17.020 | 0.647 |
| nmos | 3 | 25.195 | 0.532 | 25.036 | 0.513 | 24.974 | 0.505 | 25.263 | 0.654 |
| nmos | 4 | 33.543 | 0.542 | 33.329 | 0.520 | 33.241 | 0.511 | 33.519 | 0.660 |
| pmos | 0.13 | 1.229 | 0.394 | 1.240 | 0.397 | 1.245 | 0.398 | 1.398 | 0.474 |
| pmos | 0.3 | 2.711 | 0.407 | 2.733 | 0.410 | 2.744 | 0.412 | 2.900 | 0.488 |
| pmos | 0.5 | 4.377 | 0.412 | 4.412 | 0.415 | 4.429 | 0.417 | 4.589 | 0.493 |
| pmos | 1 | 8.493 | 0.415 | 8.562 | 0.419 | 8.595 | 0.421 | 8.765 | 0.497 |

The difference lies in the overlap and fringe parts. For the nmos at L = 0.3 um the intrinsic part is 1.825 fF/um in one 10 um finger and 1.803 fF/um in four fingers of 1 um, and the overlap and fringe parts are 1.236 and 0.943 fF/um (`python -m sg13analog.sizing.cgg_check` at commit ab4af41, section Cross-checks). Cgg/W therefore falls by 0.3 fF/um and Cgd/W by 0.15 fF/um in narrow nmos fingers.

Early voltage in V at gm/ID = 12 1/V and tt, at \|VDS\| = 0.3 and 0.6 V:

| type | L (um) | V_A 1 um at 0.3 V | V_A 1 um at 0.6 V | V_A 2 um at 0.3 V | V_A 2 um at 0.6 V | V_A 4 um at 0.3 V | V_A 4 um at 0.6 V | V_A 10 um at 0.3 V | V_A 10 um at 0.6 V |
|---|---|---|---|---|---|---|---|---|---|
| nmos | 0.13 | 1.02 | 1.43 | 1.03 | 1.42 | 1.05 | 1.45 | 1.09 | 1.53 |
| nmos | 0.3 | 1.33 | 1.90 | 1.31 | 1.86 | 1.31 | 1.87 | 1.35 | 1.94 |
| nmos | 0.5 | 1.59 | 2.25 | 1.56 | 2.19 | 1.56 | 2.19 | 1.60 | 2.25 |
| nmos | 1 | 1.99 | 2.81 | 1.94 | 2.72 | 1.93 | 2.71 | 1.97 | 2.77 |
| nmos | 2 | 2.46 | 3.49 | 2.39 | 3.37 | 2.37 | 3.35 | 2.41 | 3.41 |
| nmos | 3 | 2.78 | 3.96 | 2.69 | 3.82 | 2.67 | 3.79 | 2.70 | 3.85 |
| nmos | 4 | 3.02 | 4.33 | 2.92 | 4.16 | 2.90 | 4.13 | 2.93 | 4.19 |
| pmos | 0.13 | 1.10 | 1.54 | 1.06 | 1.50 | 1.05 | 1.48 | 1.04 | 1.47 |
| pmos | 0.3 | 2.72 | 5.49 | 2.61 | 5.26 | 2.56 | 5.15 | 2.53 | 5.08 |
| pmos | 0.5 | 3.85 | 8.66 | 3.69 | 8.27 | 3.62 | 8.09 | 3.58 | 7.99 |
| pmos | 1 | 5.98 | 14.33 | 5.74 | 13.71 | 5.64 | 13.42 | 5.58 | 13.26 |

At 0.3 V the nmos keeps about 70% of its Early voltage at 0.6 V at every length up to 4 um, and the pmos only 42 to 50% at L = 0.3 um and above. Finger width moves the Early voltage by up to 8%, far less than the drain voltage does. At L = 4 um the nmos Cgg/W is 33.5 fF/um, 3.8 to 3.9 times that at 1 um, for 1.5 times the Early voltage, so a long load adds to the first-stage output capacitance nearly in proportion to its length.

Largest design-region error of the fits of each finger width over the six corners and the swept lengths (seven of the nmos, four of the pmos):

| type | finger (um) | I_D/W | gm/W | gm/ID |
|---|---|---|---|---|
| nmos | 1 | 1.74% (tt L=0.13) | 2.20% (fs L=0.13) | 2.33% (ss_cold L=0.13) |
| nmos | 2 | 1.99% (sf L=0.13) | 2.45% (ss_cold L=0.13) | 2.75% (ss_cold L=0.13) |
| nmos | 4 | 2.01% (tt L=0.13) | 2.39% (ss_cold L=0.13) | 2.68% (ss_cold L=0.13) |
| nmos | 10 | 1.81% (tt L=0.13) | 2.15% (ss_cold L=0.13) | 2.41% (ff_cold L=0.13) |
| pmos | 1 | 1.03% (ss_cold L=0.13) | 1.20% (ss_cold L=0.13) | 1.25% (ss_cold L=0.13) |
| pmos | 2 | 1.14% (ff_cold L=0.13) | 1.24% (ss_cold L=0.13) | 1.29% (ss_cold L=0.13) |
| pmos | 4 | 0.99% (ff_cold L=0.13) | 1.27% (ss_cold L=0.13) | 1.32% (ss_cold L=0.13) |
| pmos | 10 | 1.12% (ss_cold L=0.13) | 1.28% (ss_cold L=0.13) | 1.34% (ss_cold L=0.13) |

The fits in narrow fingers are within 2.75% (nmos ss_cold, L = 0.13 um, 2 um fingers, gm/ID), against the 5% limit that pytest holds on every fit. The rows of 10 um fingers hold the fits of the sections above, whose largest error is again 2.41%.

The fits of the nmos at the new lengths at every corner and finger width, as the largest design-region error of the three quantities with the quantity that sets it:

| L (um) | corner | 1 um | 2 um | 4 um | 10 um |
|---|---|---|---|---|---|
| 2 | tt | 0.41% (gm/ID) | 0.49% (gm/ID) | 0.48% (gm/ID) | 0.46% (gm/ID) |
| 2 | ss_hot | 0.56% (gm/W) | 0.59% (gm/W) | 0.55% (gm/W) | 0.44% (gm/W) |
| 2 | ff_cold | 0.67% (gm/ID) | 0.70% (gm/ID) | 0.70% (gm/ID) | 0.74% (gm/ID) |
| 2 | ss_cold | 0.70% (gm/ID) | 0.72% (gm/ID) | 0.78% (gm/ID) | 0.80% (gm/ID) |
| 2 | sf | 0.43% (gm/ID) | 0.50% (gm/ID) | 0.49% (gm/ID) | 0.47% (gm/ID) |
| 2 | fs | 0.40% (gm/ID) | 0.48% (gm/ID) | 0.47% (gm/ID) | 0.46% (gm/ID) |
| 3 | tt | 0.37% (gm/ID) | 0.39% (gm/ID) | 0.38% (gm/ID) | 0.38% (gm/ID) |
| 3 | ss_hot | 0.43% (gm/W) | 0.45% (gm/W) | 0.42% (gm/W) | 0.33% (gm/W) |
| 3 | ff_cold | 0.58% (gm/ID) | 0.60% (gm/ID) | 0.66% (gm/ID) | 0.64% (gm/ID) |
| 3 | ss_cold | 0.58% (gm/ID) | 0.65% (gm/ID) | 0.64% (gm/ID) | 0.67% (gm/ID) |
| 3 | sf | 0.38% (gm/ID) | 0.40% (gm/ID) | 0.43% (gm/ID) | 0.43% (gm/ID) |
| 3 | fs | 0.37% (gm/ID) | 0.39% (gm/ID) | 0.38% (gm/ID) | 0.39% (gm/ID) |
| 4 | tt | 0.32% (gm/ID) | 0.34% (gm/ID) | 0.37% (gm/ID) | 0.37% (gm/ID) |
| 4 | ss_hot | 0.36% (gm/W) | 0.37% (gm/W) | 0.35% (gm/W) | 0.27% (gm/W) |
| 4 | ff_cold | 0.52% (gm/ID) | 0.54% (gm/ID) | 0.60% (gm/ID) | 0.63% (gm/ID) |
| 4 | ss_cold | 0.56% (gm/ID) | 0.57% (gm/ID) | 0.56% (gm/ID) | 0.59% (gm/ID) |
| 4 | sf | 0.33% (gm/ID) | 0.34% (gm/ID) | 0.37% (gm/ID) | 0.37% (gm/ID) |
| 4 | fs | 0.32% (gm/ID) | 0.34% (gm/ID) | 0.33% (gm/ID) | 0.34% (gm/ID) |

The largest of these 72 fits is 0.80% (ss_cold, L = 2 um, 10 um finger, gm/ID), and at each corner the largest error falls from L = 2 to 4 um.

### Gate capacitance

`sg13analog.sizing.caps` gives Cgg/W and Cgd/W against \|VGS\| at each swept length, corner, finger width and \|VDS\| from 0.3 to 1.2 V, read from the same sweeps. The PSP operating-point variables cgg and cgd hold the intrinsic part alone, and the overlap and fringe parts are reported apart as cgsol and cgdol. The tables therefore give Cgg = cgg + cgsol + cgdol and Cgd = cgd + cgdol. Values are interpolated linearly in VGS and between the three VDS sweeps, and a VDS outside 0.3 to 1.2 V, a VGS outside 0 to 1.32 V or a length or finger width that was not swept is refused.

![Cgg/W and Cgd/W against VGS at tt](figures/cgg_tt.png)

Between \|VGS\| = 1.32 V and 0 V, Cgg/W falls by a factor of about 1.5 at 0.13 um, 2.5 at 0.3 um and 4.7 at 1.0 um (nmos, tt). This is the drop in gate capacitance at moderate and weak inversion that the paper's section on parasitic capacitances asks the pole estimates to carry. In saturation Cgd is almost all overlap. For a 10 um nmos at 0.3 um and |VGS| = |VDS| = 0.6 V the intrinsic part is 0.22 fF of 6.27 fF. The tables also give the transcapacitance cdg, by which the drain current answers the gate. In saturation it is about a third of the intrinsic cgg and puts a right-half-plane zero near gm/cdg into every stage, which the OTA's predictions hold (section Design point).

### Drain noise at 10 MHz

`make sweeps` also runs `python -m sg13analog.sizing.drain_noise`, which runs an operating point and a noise analysis at 10 MHz, the frequency of the noise row, on the 66 devices in 10 um fingers. \|VGS\| runs from 0 to 1.32 V in 20 mV steps at \|VDS\| = 0.2, 0.3 and 0.6 V. The drain is held by a voltage source whose current a unit transresistance turns into the output, so the output noise is the drain's noise current with the gate held by an ideal source. Each file in `tests/cases/noise/` holds I_D, gm, the whole density S_id and, apart from it, the channel's thermal part (the PSP source idid) and the induced gate noise (igig). Flicker noise and a small rest make up the difference. A second run on the code of commit 259402e wrote the same 48 files byte for byte, 0.78 MB in all, and the run at commit 9c66068 wrote them again byte for byte with 18 new files of the nmos at L = 2, 3 and 4 um, 1.07 MB in all.

The excess-noise factor γ = S_id/(4kT gm) is read at a device's current per micron and \|VDS\| (`drain_noise.excess_noise`). It is interpolated in the logarithm of the current along each sweep, from the highest gm/ID on, and linearly between the drain voltages. A \|VDS\| outside 0.2 to 0.6 V or a current outside the sweep is refused. The factor is read from devices of one 10 um finger at the narrow device's current per micron, because the narrow fingers have no noise sweeps. With gm from the model at the drawn finger widths, the first-stage bench of the Noise section reads 1.0 to 1.5% above the formula with the pair in 2 um fingers and 0.6 to 1.2% above it in 1 um fingers.

At 10 MHz the paper's thermal factor alone is not enough in this kit. At the design point below, at ss_hot, the pair's γ of 1.448 is made of 1.049 of channel noise, 0.321 of induced gate noise and 0.078 of flicker noise and rest, and the loads' γ of 0.820 of 0.604, 0.176 and 0.040 (`python -m sg13analog.sizing.noise` at commit ab4af41). Counting the thermal part alone would put the first stage's noise 15% low.

### Cross-checks

| figure | first method | second method | result |
|---|---|---|---|
| I_D/W, gm/W, gm/ID | fitted model | sweep points the fit did not use | largest error on them 1.63% (nmos ss_hot, gm/W), limit 5% |
| Cgg | tables (cgg + cgsol + cgdol) | -Im(I_G)/ω of an AC run | nmos below 0.01%, pmos -0.02%, limit 5% |
| Cgd | tables (cgd + cgdol) | Im(I_G)/ω with the AC source on the drain | nmos and pmos below 0.01%, limit 5% |
| Cgg and Cgd in 1 um fingers | tables | the same AC runs | Cgg: nmos below 0.01%, pmos -0.23%; Cgd below 0.01%; limit 5% |
| Cgg and Cgd of the nmos at L = 3 um in 1 um fingers | tables | the same AC run | below 0.01%, limit 5% |
| V_A at 0.6 and 0.3 V | I_D/gds of the VGS sweep | slope of the VDS sweep | within 10% (pytest) |
| V_A of the nmos at L = 3 um in 1 um fingers | `ekv.early_voltage` at the run's gm/ID | I_D over the slope of a fresh ngspice run between \|VDS\| ± 10 mV | -0.0% at 0.6 V and -7.1% at 0.4 V, limit 10%; -14.4% at 0.45 V, a listed miss |
| I_D in 1 um fingers | model in 1 um fingers | op of the extracted `mirror_nmos` | -0.55% at tt, limit 3% |

The AC run (`sg13analog.sizing.cgg_check`, run by pytest in CI) biases L = 0.3 um at tt with \|VGS\| = \|VDS\| = 0.6 V, a point of the sweeps, in one finger of 10 um and in four fingers of 1 um, and the nmos at L = 3 um in four fingers of 1 um at the same point, a load length of the next design point, and runs one frequency of 1 MHz. The rows at L = 3 um were printed at commit 9c66068.

| type (L = 0.3 um unless named) | fingers | Cgg, tables | Cgg, AC | Cgd, tables | Cgd, AC | operating-point cgg alone |
|---|---|---|---|---|---|---|
| nmos | 1 x 10 um | 30.611 fF | 30.611 fF | 6.270 fF | 6.270 fF | 18.249 fF (-40.4%) |
| nmos | 4 x 1 um | 10.984 fF | 10.984 fF | 1.933 fF | 1.933 fF | 7.212 fF (-34.3%) |
| pmos | 1 x 10 um | 29.002 fF | 29.008 fF | 4.881 fF | 4.881 fF | 18.967 fF (-34.6%) |
| pmos | 4 x 1 um | 10.844 fF | 10.869 fF | 1.628 fF | 1.628 fF | 7.472 fF (-31.3%) |
| nmos, L = 3 um | 4 x 1 um | 100.779 fF | 100.779 fF | 2.130 fF | 2.130 fF | 97.007 fF (-3.7%) |

The operating-point variable cgg alone is 31 to 40% short of the gate's whole capacitance at L = 0.3 um, so a node capacitance built on it alone would be low by as much. At L = 3 um the overlap and fringe parts are the same 3.77 fF as at L = 0.3 um in 1 um fingers, beside an intrinsic part 13 times larger, and cgg alone is 3.7% short.

The Early voltage of a long load is held against a fresh ngspice run by `python -m sg13analog.sizing.early_check` (run by pytest in CI). The nmos at L = 3 um in four fingers of 1 um at tt is biased at \|VGS\| = 0.455 V, between two 10 mV steps of the sweeps and near gm/ID = 8 1/V, and three operating points give I_D and gm at \|VDS\| and I_D at \|VDS\| ± 10 mV. Its Early voltage is I_D over the slope between the outer two, and the sweeps' figure is `ekv.early_voltage` at the run's gm/ID and \|VDS\|. At commit 9c66068:

| \|VDS\| | gm/ID of the run | V_A, run | V_A, sweeps | difference |
|---|---|---|---|---|
| 0.6 V (a swept drain voltage) | 8.00 1/V | 5.683 V | 5.683 V | -0.0% |
| 0.4 V (between the sweeps at 0.3 and 0.6 V) | 8.11 1/V | 4.360 V | 4.050 V | -7.1% |

The limit is 10%, and a run moved to 10.1% either way fails in the test while 9.9% passes. Two more biases between the swept drain voltages stand in `tests/test_early_check.py` as listed misses: the same nmos at \|VGS\| = 0.5 V and \|VDS\| = 0.45 V reads 4.456 V against 5.206 V of the run (-14.4%), and the pmos at L = 0.3 um in 2 um fingers at \|VGS\| = 0.555 V and \|VDS\| = 0.45 V, near the input pair's bias, reads 3.448 V against 4.187 V (-17.6%), both printed by `early_check.compare` on those biases at commit 9c66068. The cause is in section Limits of the model.

The model in narrow fingers is held against a device that no sweep holds. `python -m sg13analog.sizing.mirror_check` (run by pytest in CI) extracts the gallery's `mirror_nmos` with wire resistance by `signoff extract` and runs it at tt with 20 uA into IN and both outputs held at 0.6 V. OUT2 has 16 fingers of 1 um at L = 1 um, a finger count and total width that no sweep holds. At commit e5cc4f0 V(IN) was 0.4245 V and OUT2 carried 84.866 uA. The model in 1 um fingers gives 16 um × I_D/W = 85.336 uA at that V(IN) (-0.55%), and the 10 um finger gives 121.104 uA (-29.9%). The limit is 3%.

### Limits of the model

- The sweeps cover fingers of 1, 2, 4 and 10 um. Another finger width has no model, so synthesis chooses from these, and the gallery's pairs in 2.5 um fingers are not covered.
- The model's current and gm hold at \|VDS\| = 0.6 V. The drain voltage enters through the Early voltage, read at the device's own \|VDS\| between 0.3 and 1.2 V.
- gds/I_D is interpolated linearly between the VGS sweeps at \|VDS\| = 0.3 and 0.6 V, but it falls faster than linearly with the drain voltage, so the Early voltage between them reads low: by 7.1% at 0.4 V and 14.4% at 0.45 V for the nmos at L = 3 um, and by 17.6% for the pmos at L = 0.3 um at 0.45 V (section Cross-checks). The OTA's devices sit between 0.3 and 0.5 V, so the predicted DC gain reads low by a part of this, which may be part of the 0.6 dB by which the prediction reads the gain low (Design review, seventh review, U5). Changing the interpolation changes the design point, so it is left to the step that sizes the next design point, and the two biases stay listed misses until then.
- The nmos alone is swept at L = 2, 3 and 4 um; a pmos longer than 1 um has no model.
- The drain-noise factors come from the 10 um finger alone.
- Each fit in narrow fingers is started once, from the fit in 10 um fingers of its length, and is not retried from other points.
- The points that the fit did not use lie between fitted points on the same curve, so they check the interpolation and not a different bias.
- A corner that is not swept has no model. The seven corners of the OTA's limits use five swept corners, because ss_hot_rc and ff_cold_rc differ from ss_hot and ff_cold only in their passives.

## Closed loop

`sg13analog.sizing.closedloop` maps the closed-loop specification onto least figures of the OTA, after the paper's section on system-level closed-loop specifications and sensitivity analysis. The stage is the fully differential inverting amplifier of gain G = R2/R1 = 10. Its half circuit has R1 from the input to the summing node, R2 in parallel with C2 from the output back to it, and the OTA's input capacitance Cin from the summing node to ground. The network's corner f_c = 1/(2π R2 C2) is the bandwidth of the stage around an ideal OTA, and a stage of resistors alone has no C2.

| quantity | expression |
|---|---|
| feedback factor | β(s) = Y2/(Y1 + Y2 + sCin), with Y1 = 1/R1 and Y2 = 1/R2 + sC2, and β0 = 1/(1 + G) = 1/11 at DC |
| stage | H(s) = −(Y1/Y2) · Aβ/(1 + Aβ) |
| OTA | A(s) = A0/((1 + s/p1)(1 + s/p2)), with p1 set so that \|A\| = 1 at f_u, and p2 set by the phase margin at f_u or left out |
| DC gain error | 1 − \|H(0)\|/G = 1/(1 + A0β0) |
| sensitivity | S = ∂ ln f_−3dB / ∂ ln f_u |

The sensitivity is the normalised sensitivity of the stage's −3 dB bandwidth to the OTA's unity-gain frequency. It is taken as a central difference of 0.1% with the OTA's whole frequency axis scaled, p1 and p2 together, as a change of gm/C moves it. The −3 dB bandwidth is found numerically from H. For a single-pole OTA and Cin = 0 the sensitivity is 1/(1 + β0 f_u/f_c) to first order, so a bound S_max asks for f_u ≥ (1/S_max − 1) f_c/β0. The same definition applied to the DC gain gives ∂ ln \|H(0)\| / ∂ ln A0 = 1/(1 + A0β0), which is also the static gain error, and a least DC gain of (1/S_max − 1)/β0.

The figures below were printed by `python -m sg13analog.sizing.closedloop --cross-check` at commit 9c6f5e3, and again at 959b10f with the same figures. The paper's case is a stage of f_c = 10 MHz with a 20% bound around a single-pole OTA of 60 dB. Ours is the stage of the specification's closed-loop row, R1 = 10 kohm and R2 = 100 kohm without C2, around an OTA at the binding rows (50 dB, 200 MHz and 60 degrees). Its Cin of 179 fF is the Cgg of the input pair that noise sizing gives, at ss_hot.

| figure | paper | ours, Cin = 0 | ours, Cin = 179 fF |
|---|---|---|---|
| OTA f_u | 416.0 MHz | 200.0 MHz | 200.0 MHz |
| stage's −3 dB bandwidth at that f_u | 8.11 MHz | 23.18 MHz | 29.48 MHz |
| loop's crossover and phase margin | 401.3 MHz, 104.0 degrees | 21.0 MHz, 88.5 degrees | 20.5 MHz, 76.8 degrees |
| peaking of the stage's response | 0.00 dB | 0.00 dB | 0.00 dB |
| S at that f_u | 0.200 | 1.000 | 1.192 |
| least f_u for S ≤ 20%, numerically | 416.0 MHz | none | none |
| least f_u for S ≤ 20%, first order | 440.0 MHz | none | none |
| least f_u for S ≤ 20% with C2 for a 20 MHz corner | | 697.0 MHz | 606.0 MHz |
| the same, first order | | 880.0 MHz | 880.0 MHz |
| least f_u for a 20 MHz bandwidth | | 172.6 MHz | 144.1 MHz |
| DC gain error at the OTA's DC gain | 1.09% | 3.36% | 3.36% |
| least DC gain for a 20% bound | 32.9 dB | 32.9 dB | 32.9 dB |

### The paper's case

The paper gives a least unity-gain bandwidth of 440 MHz. The first-order form gives 440.0 MHz exactly, and the numerical sensitivity gives 416.0 MHz, 0.945 times the paper's figure, which is within 10%. The numerical figure is lower because the first-order form leaves out the s² term that C2 and the OTA's integration add to the stage's denominator. The summary gives no resistors and no input capacitance, so Cin = 0 was assumed, and with Cin = 0 the value of R1 does not matter. It also does not say whether its 10 MHz is the network's corner or the bandwidth of the stage with the OTA in it. The first reading reproduces 440 MHz. The second would ask for (1/0.2) · 10 MHz · 11 = 550 MHz to first order, because the stage's bandwidth at the least f_u is 8.11 MHz, not 10 MHz.

The paper says that a 45 to 50% change of the OTA's bandwidth moves the closed-loop bandwidth by only 9 to 10%. That is the linear estimate S times the change. The exact moves are larger for a slower OTA than for a faster one.

| change of f_u | exact change of f_−3dB | S times the change |
|---|---|---|
| −50% | −16.8% | −10.0% |
| −45% | −14.2% | −9.0% |
| +45% | +6.6% | +9.0% |
| +50% | +7.1% | +10.0% |

The paper also names 40 dB as the least DC gain. The 20% bound asks only 32.9 dB, and 40 dB leaves a static gain error of 9.9%. The summary does not say how the 40 dB was set, and that figure is not reproduced here.

### Our stage

The bandwidth of a stage of resistors alone is set by the OTA, so its sensitivity at the binding row is 1.00 without Cin and 1.19 with it, and no f_u up to 100 GHz meets a 20% bound in it. An RC network with its corner at the stretch row's 20 MHz would ask for 606 to 880 MHz, three to four and a half times the binding row. The OTA is therefore held to its binding rows and to the stretch row, and the 20% bound is not applied to the stage of the closed-loop bench.

With the OTA at 200 MHz, the row's limit, which the worst corner must still meet, the stage's bandwidth is 23.18 MHz without Cin and 29.48 MHz with the pair's 179 fF, so the 20 MHz stretch row is met on this model. The row needs at least 172.6 MHz without Cin and 144.1 MHz with it, both below 20 MHz/β0 = 220 MHz. With p2 set by a 60 degree margin, A0 p1 lies 1.16 times above f_u. Cin adds a pole to the loop, whose phase margin at its crossover near 21 MHz falls from 88.5 to 76.8 degrees, and the stage's response then stays above −3 dB beyond the crossover without peaking. At 50 dB the static gain error is 3.36%, and the 20% bound would ask for 32.9 dB.

### Cross-check

An ngspice AC run of the fully differential stage around a behavioural two-pole OTA (ideal elements only) is held against the formulas for the −3 dB bandwidth and the DC gain error, within 2%, by `tests/test_closedloop.py` in CI. The two cases differ in stage and OTA, and the figures below were printed by the same command.

| case | −3 dB bandwidth, ngspice | formula | DC gain error, ngspice | formula |
|---|---|---|---|---|
| resistive stage, Cin = 100 fF, OTA of 50 dB at 200 MHz with 60 degrees | 26.67658 MHz | 26.67647 MHz | 3.36157% | 3.36157% |
| f_c = 10 MHz, Cin = 100 fF, R1 = 10 kohm, OTA of 40 dB at 440 MHz with p2 = 2.2 f_u | 9.155163 MHz | 9.155092 MHz | 9.90991% | 9.90991% |

## Noise

`sg13analog.sizing.noise` sizes the PMOS input pair and its NMOS loads for the noise row, after the paper's section on the noise-driven sizing of the input pair. The differential input-referred noise density of the first stage at 10 MHz is

    v_n² = 2 · 4kT (γ1 gm1 + γ3 gm3) / gm1²

for the pair (1) and the loads (3). gm comes from the EKV model of each device at its own current, length and finger width, and γ is the excess-noise factor of the drain-noise sweeps at that current, length, corner and \|VDS\|. The loads' W/L is N times the pair's. In strong inversion gm3/gm1 would be sqrt(N μn/μp), with the mobility ratio μn/μp taken from the fitted models as the ratio of I_D/(n W) of the two types at the same inversion level, n U_T gm/ID = 0.4, at the reference length, with the nmos in the loads' finger width and the pmos in the pair's. The model gives gm3/gm1 at the real inversion level instead, and the strong-inversion figure is printed beside it.

The pair is sized at ss_hot, where gm/ID is lowest and kT highest. For a chosen gm/ID of the pair there, the ratio gm3/gm1 depends only on the two current densities, so gm1, the current and the width follow from the budget in closed form. The pair's width is then rounded up to whole groups of eight fingers, which its common-centroid pattern needs, and the loads' to the nearest group. The current that meets the budget with the rounded widths is found by bisection. Every corner of the OTA's limits is then judged with the same currents, which come from a fixed reference. ss_hot_rc and ff_cold_rc take the models of ss_hot and ff_cold.

| design choice | value | reason |
|---|---|---|
| noise budget of the first stage at ss_hot | 13.5 nV/rtHz | the noise row's design target (Architecture, section OTA), 1.5 nV/rtHz below the 15 nV/rtHz row for wiring and the other stages |
| pair | pmos, L = 0.5 um, gm/ID = 12 1/V at ss_hot, fingers of 2 um | moderate inversion, and the half-width fault's 1 um fingers are a swept finger width |
| loads | nmos, L = 1 um, N = 0.2 before rounding, fingers of 1 um | long for matching, and gm/ID of the loads at or above 10 1/V at ss_hot, so their saturation voltage, about 2/(gm/ID), stays near 0.2 V, below the 0.4 V of the first stage's outputs |
| input common mode, first stage's outputs | 0.3 V, 0.4 V | estimates (Architecture, sections Sizing and OTA) until synthesis sets them; the pair's \|VDS\| follows as 0.3 V + \|VGS1\| − 0.4 V |
| the pair's wells | on their source | the sweeps and the model have no body effect |

Every figure below was printed by `python -m sg13analog.sizing.noise --bench` at commit ab4af41, with each device read from the model at its drawn finger width. The sizing gives a pair of 24 fingers of 2 um (W = 48 um) at 38.46 uA each, a tail of 76.93 uA, and loads of 16 fingers of 1 um (W = 16 um), so N = 0.1667 after rounding. The budget asked for gm1 = 0.5205 mS at ss_hot before rounding. The model of the 10 um finger (commit 959b10f) asked 40.31 uA each for the same widths, 4.8% more.

| corner | model | gm1 (mS) | gm/ID1 (1/V) | \|VGS1\| (V) | γ1 | gm/ID3 (1/V) | \|VGS3\| (V) | γ3 | gm3/gm1 | sqrt(N μn/μp) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.6176 | 16.06 | 0.436 | 1.442 | 13.42 | 0.355 | 0.803 | 0.8357 | 0.7073 |
| ss_hot | ss_hot | 0.5019 | 13.05 | 0.424 | 1.448 | 10.06 | 0.362 | 0.820 | 0.7709 | 0.6443 |
| ff_cold | ff_cold | 0.7314 | 19.02 | 0.415 | 1.450 | 16.66 | 0.334 | 0.793 | 0.8762 | 0.7215 |
| sf | sf | 0.6205 | 16.13 | 0.411 | 1.438 | 13.33 | 0.381 | 0.806 | 0.8262 | 0.6840 |
| fs | fs | 0.6155 | 16.00 | 0.460 | 1.445 | 13.52 | 0.330 | 0.800 | 0.8451 | 0.7315 |
| ss_hot_rc | ss_hot | as ss_hot | | | | | | | | |
| ff_cold_rc | ff_cold | as ff_cold | | | | | | | | |

The strong-inversion form sqrt(N μn/μp) reads gm3/gm1 13 to 18% low, because neither device is in strong inversion. The loads' \|VGS3\| is 0.33 to 0.38 V, 26 to 38 mV above the figures of the 10 um finger's model at commit 959b10f, which is about the nmos shift of the section Finger width. The loads' share of the noise power is about a third at every corner, so the pair sets the noise.

| corner | noise (nV/rtHz) | loads' share | thermal part alone (nV/rtHz) | second stage (nV/rtHz) | pair at half width (nV/rtHz) | limit (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 10.65 | 31.8% | 9.08 | 0.250 | 12.79 | 15 |
| ss_hot | 13.50 | 30.4% | 11.52 | 0.355 | 16.02 | 15 |
| ff_cold | 8.69 | 32.4% | 7.41 | 0.186 | 10.54 | 15 |
| sf | 10.60 | 31.7% | 9.04 | 0.249 | 12.72 | 15 |
| fs | 10.69 | 31.9% | 9.11 | 0.251 | 12.85 | 15 |
| ss_hot_rc | 13.50 | 30.4% | 11.52 | 0.355 | 16.02 | 15 |
| ff_cold_rc | 8.69 | 32.4% | 7.41 | 0.186 | 10.54 | 15 |

The highest noise is 13.50 nV/rtHz at ss_hot and ss_hot_rc, within the 15 nV/rtHz row. The second stage's column is an estimate until synthesis sizes that stage, with gm5 = 2.5 mS and C1 = 0.15 pF as in Design review, R5, gm7 = 1.25 mS, γ = 1.9 for both and Cc = 0.25 pF. Below p2 the Miller loop holds the output's impedance near (1 + C1/Cc)/gm5 and the first stage's gain near gm1/(ωCc), so each side's drain noise is referred to the input by ω(Cc + C1)/(gm5 gm1). At 0.36 nV/rtHz it adds less than 0.1% to the noise power. A full solution of the two nodes with a 0.5 pF load, in `tests/test_noise.py`, gives a figure 7.6% above this estimate, which does not change that conclusion. The tail, the common-mode loop and the bias mirrors move both sides together, and a differential output rejects their noise apart from mismatch.

### The half-width fault

The fault halves the pair's finger width and keeps its fingers and current. Its 1 um fingers are read from the model in 1 um fingers. The prediction puts the half-width pair at 16.02 nV/rtHz at ss_hot and ss_hot_rc, above the 15 nV/rtHz row, and within it at the other five corners (12.79 nV/rtHz at tt). The fault is therefore expected to be caught at ss_hot and ss_hot_rc only, by 1.02 nV/rtHz in the prediction and by 1.11 nV/rtHz in the first-stage bench below. The noise rises 1.19 times at ss_hot, more than the 1.15 times of the probe in Design review, R8. At half width gm1 falls by 19.9% to 0.4020 mS, its gm/ID from 13.05 to 10.45 1/V, the pair's γ rises from 1.448 to 1.558 and the loads' share from 30.4% to 33.6%. The pair's gm alone would give 1/sqrt(0.801) = 1.12 times, and the rise of its γ and of the loads' share make up the rest. The whole OTA and its wiring will move both figures, and `fault:pair_half_width` stays pending until the fault is run on the OTA. The OTA's design point has a wider pair at L = 0.3 um, and its prediction (section Design point, Predictions) does not expect the fault to be caught.

### Cross-check

The formula is held against ngspice `.noise` on the first stage alone (`noise.bench_deck`). The bench has the sized pair and loads in their drawn fingers, an ideal tail of twice the current, the pair's wells on their source, an ideal common-mode loop on the loads' gates that holds the outputs at 0.4 V, and 0.4 pF on each output in place of the second stage. That load does not change the input-referred figure, because the noise and the signal see the same impedance at the outputs. pytest runs the bench at tt and ss_hot in CI and holds the formula within 3% of it, tighter than the 10% that the noise sizing must meet. The loads' share of the simulation is the power of M3 and M4 in the output noise.

| corner | formula (nV/rtHz) | `.noise` (nV/rtHz) | formula/`.noise` | loads' share, formula | loads' share, `.noise` |
|---|---|---|---|---|---|
| tt | 10.650 | 10.774 | 0.9885 | 31.8% | 32.3% |
| tt, half width | 12.788 | 12.887 | 0.9923 | 35.4% | 35.9% |
| ss_hot | 13.500 | 13.637 | 0.9900 | 30.4% | 30.9% |
| ss_hot, half width | 16.023 | 16.111 | 0.9945 | 33.6% | 34.2% |
| ff_cold | 8.690 | 8.823 | 0.9849 | 32.4% | 33.0% |
| ff_cold, half width | 10.536 | 10.659 | 0.9884 | 36.3% | 36.8% |
| sf | 10.602 | 10.746 | 0.9866 | 31.7% | 32.2% |
| sf, half width | 12.717 | 12.834 | 0.9909 | 35.2% | 35.8% |
| fs | 10.689 | 10.797 | 0.9899 | 31.9% | 32.4% |
| fs, half width | 12.845 | 12.932 | 0.9933 | 35.5% | 35.9% |

The crossing corners print the figures of their process corners. At full width the formula reads 1.0 to 1.5% below `.noise`, and at half width 0.6 to 1.2% below it. On the model of the 10 um finger (commit 959b10f) it read 0.4 to 0.8% high at full width and 2.4 to 2.8% high at half width. The model at the drawn finger widths removes most of the half-width difference. The noise factors still come from the 10 um finger, read at the narrow device's current per micron, and how much of the remaining 0.6 to 1.5% they account for was not studied.

### Limits of the noise sizing

- The input common mode and the first stage's output voltage are estimates, 0.3 V and 0.4 V, until synthesis sets them.
- The currents are held equal at every corner, as from an ideal mirror of a fixed reference. The mirrors' errors at their drain voltages are left to synthesis.
- The second stage's share is an estimate from figures that synthesis has not set yet.
- The noise factors come from one finger of 10 um, read at the current per micron of the drawn fingers.

## Design point

`python -m sg13analog.sizing.ota` (`make design-point`) turns the device model, the closed-loop mapping and the noise sizing into the OTA's design point, `blocks/ota/design.toml`. The file's first line names the command, and `tests/test_ota.py` fails when the committed file differs from what the command writes. `python -m sg13analog.sizing.report --cross-check --values build/signoff/ota/spec/values.csv` (`make sizing-report`, part of `make check`) reads the file back, predicts every row at the seven corners of the OTA's limits and fails when a prediction misses its row or a budget breaks. It then sets the predictions beside the schematic's figures of the OTA's signoff run. Every figure of this section was printed by these commands at commit 7dca824, in the run of `bash .ci/run` on a clean clone of that commit, unless it names another source.

### Circuit

The first stage is the PMOS pair M1 and M2 on the PMOS tail M0, loaded by the NMOS devices M3 and M4. The second stage is the NMOS common-source pair M5 and M6 with the PMOS sources M7 and M8. Each output is joined to the first-stage output on its own side by Cc in series with Rz. The output common mode is sensed by the two halves of `cm_sense` (rhigh), each shunted by one cmim unit, and compared with VCM by the NMOS pair M9 and M10 on the tail M11. M10's current is taken by the PMOS diode M13 and copied by M14 into the NMOS diode M15, whose gate drives M3 and M4. M9's current is taken by the PMOS diode M12, copied by M17 into the NMOS diode M18, and taken out of M15 by M19, so the error amplifier gives the difference of its halves. M16 supplies M15's current at balance, so the halves carry equal currents. The 20 uA at `IBIAS` enters the NMOS diodes MB4 on MB1, and MB2 under its cascode MB5 copies it into the PMOS diode MB3, so MB2's drain sits at MB1's. MB3 sets M0, M7, M8 and M16, and MB1 sets M11. VCM is VDD/2 at every corner. The schematic that draws this circuit, and its nets, are described in OTA.

| device | role | type | finger width (um) | L (um) | fingers | W (um) | drawn current (uA) | current at tt (uA) | \|VGS\| at tt (V) | gm/ID at tt (1/V) |
|---|---|---|---|---|---|---|---|---|---|---|
| M0 | tail | pmos | 4 | 1 | 26 | 104 | 86.67 | 85.92 | 0.478 | 12.31 |
| M1 | pair | pmos | 2 | 0.3 | 64 | 128 | 43.33 | 42.96 | 0.379 | 22.84 |
| M2 | pair | pmos | 2 | 0.3 | 64 | 128 | 43.33 | 42.96 | 0.379 | 22.84 |
| M3 | load | nmos | 1 | 1 | 24 | 24 | 43.33 | 42.96 | 0.334 | 14.89 |
| M4 | load | nmos | 1 | 1 | 24 | 24 | 43.33 | 42.96 | 0.334 | 14.89 |
| M5 | driver | nmos | 2 | 0.3 | 23 | 46 | 350.00 | 354.08 | 0.427 | 12.62 |
| M6 | driver | nmos | 2 | 0.3 | 23 | 46 | 350.00 | 354.08 | 0.427 | 12.62 |
| M7 | source | pmos | 4 | 1 | 105 | 420 | 350.00 | 354.08 | 0.479 | 12.22 |
| M8 | source | pmos | 4 | 1 | 105 | 420 | 350.00 | 354.08 | 0.479 | 12.22 |
| M9 | cmfb pair | nmos | 2 | 0.3 | 2 | 4 | 10.00 | 10.11 | 0.353 | 18.11 |
| M10 | cmfb pair | nmos | 2 | 0.3 | 2 | 4 | 10.00 | 9.80 | 0.352 | 18.27 |
| M11 | cmfb tail | nmos | 2 | 1 | 8 | 16 | 20.00 | 19.90 | 0.306 | 16.86 |
| M12 | cmfb load | pmos | 4 | 0.5 | 4 | 16 | 10.00 | 10.11 | 0.424 | 17.19 |
| M13 | cmfb load | pmos | 4 | 0.5 | 4 | 16 | 10.00 | 9.80 | 0.422 | 17.37 |
| M14 | cmfb mirror | pmos | 4 | 0.5 | 4 | 16 | 10.00 | 10.39 | 0.426 | 17.04 |
| M15 | cmfb diode | nmos | 1 | 1 | 32 | 32 | 53.33 | 54.39 | 0.331 | 15.15 |
| M16 | cmfb boost | pmos | 4 | 1 | 16 | 64 | 53.33 | 54.91 | 0.481 | 12.13 |
| M17 | cmfb return | pmos | 4 | 0.5 | 4 | 16 | 10.00 | 10.74 | 0.428 | 16.85 |
| M18 | cmfb return diode | nmos | 2 | 1 | 4 | 8 | 10.00 | 10.74 | 0.311 | 16.45 |
| M19 | cmfb subtract | nmos | 2 | 1 | 4 | 8 | 10.00 | 10.91 | 0.312 | 16.37 |
| MB1 | bias diode | nmos | 2 | 1 | 8 | 16 | 20.00 | 20.00 | 0.307 | 16.83 |
| MB2 | bias mirror | nmos | 2 | 1 | 8 | 16 | 20.00 | 20.00 | 0.307 | 16.83 |
| MB3 | bias diode | pmos | 4 | 1 | 6 | 24 | 20.00 | 20.00 | 0.478 | 12.27 |
| MB4 | bias cascode diode | nmos | 2 | 1 | 8 | 16 | 20.00 | 20.00 | 0.307 | 16.83 |
| MB5 | bias cascode | nmos | 2 | 1 | 8 | 16 | 20.00 | 20.00 | 0.307 | 16.83 |

The columns at tt were printed by a short script that called `ota.operating_point` on the committed design point at commit 7dca824.

| part | drawn | value at tt |
|---|---|---|
| Cc, per side | two cmim units of 11.88 um square, one group of a `miller_pair` | 427.20 fF |
| Rz, per side | rppd, 1 um wide and 2.705 um long | 765.0 ohm |
| sense shunt, per half | one cmim unit of 6 um square | 54.96 fF |
| sense resistor, per half | `cm_sense` (rhigh, 0.5 um wide, 2 units of 20.605 um with 3 bends) | 273.8 kohm (gallery bench) |
| VICM | | 0.410 V |

The choices behind the design point are these.

| choice | value | reason |
|---|---|---|
| first stage | the noise sizing of the section Noise with the pair at L = 0.3 um, which gives 16 fingers of 2 um at 42.5 uA and loads of 24 fingers of 1 um; the tail rounded up to 26 PMOS unit fingers (86.7 uA) | the noise budget at ss_hot with the tail's mirror error there |
| pair width | widened at its current by groups of 8 fingers until the predicted DC gain at ss_hot reaches 51.5 dB, here 64 fingers | the gain row with 1.5 dB of margin, since the first stage's gain grows with the pair's gm/ID |
| pair and driver length | L = 0.3 um | the right-half-plane zero of each stage, see below |
| PMOS mirrors | 4 um fingers at L = 1 um, 3.33 uA per finger | the tail's saturation voltage at ss and −40 C, and its Early voltage |
| NMOS mirrors | 2 um fingers at L = 1 um, 2.5 uA per finger | |
| M5 and M6 | 2 um fingers at L = 0.3 um, gm/ID = 10 1/V at ss_hot | the second pole |
| second-stage current | the least on a step of three PMOS unit fingers (10 uA) at which the phase margin is 63 degrees or more at every corner, here 105 fingers (350 uA) | 3 degrees above the row for the prediction's bound |
| Cc | the largest with the unity-gain bandwidth at or above 220 MHz at ss_hot_rc | the binding 200 MHz with room for extraction |
| Rz | the longest rppd whose value at every corner stays below 1/gm1 and keeps the zero on or beyond p2 | the crossed passives (Architecture, OTA, the hazards list) |
| M15 | the finger count, within −8 to +12 of the estimate from the drawn ratios, whose predicted output common mode lies nearest to VCM at its worst corner, here 32 | an estimate from the drawn ratios alone left the outputs 31 mV above VCM at tt on the schematic, in a `signoff sim` run on the working tree before commit 1a93869 (not kept) |
| CMFB | the difference of the error amplifier's halves through M17 to M19, an error pair of 2 fingers of 2 um at L = 0.3 um, 20 uA in M11, 53.3 uA in M16, sense shunts of 6 um square | the margin derived at the sense midpoint must agree with the broken loop's within 3 degrees, which asks for equal gains from VCM and from the midpoint and little coupling of VCM into the midpoint through the error pair (OTA, section CMFB loop study) |
| wiring allowance | 10 fF at the first-stage output, 20 fF at each output, 5 fF at each CMFB node | until the layout is extracted |

The first design point (commit 1cb3247) had the pair and M5 at L = 0.5 um, and its predicted phase margin was 63.3 to 68.7 degrees. On the schematic the phase margin came out 11.5 degrees lower at tt (55.6 against 67.1 degrees) and 48.5 degrees at ff_cold_rc, below the row, in runs of `signoff sim signoff/ota.toml ac` on the working tree before commit 1a93869 (not kept). The DC gain at ss_hot was predicted 1.0 dB low and the bandwidth at tt 5.5 % low, each just past its bound, while the noise and the current were within 1 %. The missing phase was traced to the drain current's lag behind the gate. In saturation the PSP model's transcapacitance cdg is about a third of the intrinsic cgg (43 fF for M1 and 58 fF for M5 at tt against 139 fF and 178 fF), so each stage's current is (gm − s·cdg) times its gate voltage, and the gate-drain capacitance adds to the same feedforward. For the pair that is a right-half-plane zero at gm1/(cdg1 + Cgd1), near 2 GHz at L = 0.5 um, which cost 15 degrees at ff_cold_rc where the unity-gain frequency is 450 MHz. The model now holds both terms (section Predictions). Since the zero lies at Cc/(cdg1 + Cgd1) times the unity-gain frequency, a shorter, wider pair in weak inversion raises it, and a shorter driver raises p2 through a smaller C1. More second-stage current alone stopped near 55 degrees at 120 source fingers in a scratch synthesis before commit 1a93869, because M5's gate capacitance grows with its width. With both devices at L = 0.3 um the DC gain is held by widening the pair, whose gain rises with its gm/ID.

### Kit passives

The resistor and capacitor corner factors and temperature coefficients are read from the kit's ngspice model files by `sg13analog.sizing.passives`. Both resistors refer their coefficients to 27 C.

| quantity | rhigh | rppd | cmim |
|---|---|---|---|
| sheet value at typ, bcs, wcs (`cornerRES.lib`, `cornerCAP.lib`) | 1360, 1020, 1700 ohm/sq | 260, 234, 286 ohm/sq | 1.5, 1.35, 1.65 fF/um2 (`cap_carea`) |
| first and second temperature coefficient of the body (`tc1`, `tc2`) | −2300e-6, 2.1e-6 | 170e-6, 0.4e-6 | 3.6e-6, 2e-9 (`TC1`, `TC2`) |
| head resistance and its coefficient (`rzspec`, `tc1rc`) | 80 ohm um, −2300e-6 | 35 ohm um, −950e-6 | |
| width added by the subcircuit and by the card (`weff`, `xw`) | −0.04 and −0.04 um | +0.006 and +0.006 um | |
| perimeter capacitance (`CJSW`) | | | 40 aF/um |

The rhigh sense resistance is the gallery's 273.8 kohm at tt times the sheet factor and the temperature term, 0.596 at ss_hot_rc and 1.454 at ff_cold_rc. Rz is 694 to 844 ohm over the corners and Cc 384.8 to 469.7 fF (the same script at commit 7dca824).

### Budgets

| budget | corner | figure | limit |
|---|---|---|---|
| VDD − VICM − \|VGS1\| − VSD,sat of the tail − 50 mV | ss_hot | 0.047 V | at least 0 V |
| the same | ss, −40 C, 1.08 V | 0.002 V | at least 0 V |
| tail VSD over its saturation voltage | ss, −40 C, 1.08 V | 0.052 V | at least 0 V |
| CMFB tail VDS over its saturation voltage | ss, −40 C, 1.08 V | −0.021 V | at least 0 V, missed |
| bias cascode VDS over its saturation voltage | ss, −40 C, 1.08 V | 0.024 V | at least 0 V |
| first-stage output over the loads' saturation voltage | ff_cold, ff_cold_rc | 0.276 V | at least 0 V |
| DC gain, else low-voltage cascode loads | ss_hot | 51.65 dB | at least 50 dB |
| Rz over its limit | every corner | 0.631 (ss_hot_rc) to 0.999 (ff_cold_rc) | at most 1 |
| p2/fu | every corner | 1.187 (ff_cold_rc) to 1.879 (ss_hot_rc) | at least 2.2, missed |

The saturation voltage is the EKV form 2 U_T (q + 2). Below the swept drain voltages M11's mirror error is read at 0.2 V and its current scaled by 1 − I_R/I_F of the EKV form, the reverse current being the forward one at VGS − n·VDS. VICM is the highest 10 mV step at which the headroom budget holds at both slow corners. Every broken budget stops the synthesis and the report with the budget, the corner and the figure, unless the design point records it as a miss with the same figure (within 2 %).

p2/fu is missed at every corner. p2 is the Miller approximation gm5/(CL + C1 + CL·C1/Cc), with CL of 0.5 pF plus the drains, the sense shunt, the bottom plate of Cc and the wiring allowance (0.825 to 0.852 pF), and C1 of Cgg of M5 and the drains at the first-stage output (182 to 192 fF). The unity-gain bandwidth spreads from 220 MHz at ss_hot_rc to 506 MHz at ff_cold_rc with the fixed reference current, so a p2/fu of 2.2 at ff_cold_rc would need about 2.3 times the p2 that meets it at ss_hot_rc. The design point records the seven misses. The phase margin, which the full small-signal solution gives with Rz's zero and the stages' feedforward, meets its row at every corner (63.2 to 71.7 degrees predicted, 65.4 to 73.5 degrees on the schematic).

The CMFB tail's budget is missed at ss and −40 C at 1.08 V, where M11's drain sits 21 mV below its saturation voltage. The error pair that keeps the derived CMFB margin within 3 degrees of the broken loop's has a higher VGS than a wide pair, and the design point records the miss. The error amplifier's output is the difference of its halves, so a squeezed tail lowers the loop gain but does not move the balance. This corner is not one of the limits' corners.

### Predictions

The figures come from the operating point and a small-signal solution of the half circuit at each corner. Every current follows from the 20 uA reference through the mirrors at their real drain voltages, and the error of each copy is the integral of gds/ID over the drain voltage, read from the sweeps at the device's gm/ID. The half circuit holds the first-stage output, the node between Rz and Cc, the output and the sense midpoint, with gm, gds from each device's Early voltage at its own drain voltage, Cgg and Cgd from the capacitance tables, the drain junctions from the junction tables (the kit's bottom, STI-edge and gate-edge capacitances against the drain voltage, written by `python -m sg13analog.sizing.junction` in `make sweeps` to `tests/cases/junction/` and held within 0.02 % of two fresh ngspice runs by `tests/test_junction.py`), and the plate parasitics of `miller_pair` and `cm_sense`. The pair drives the first-stage output with gm1 − s(cdg1 + Cgd1), and M5 drives the output with gm5 − s(cdg5 + Cgd5), with cdg read from the same tables (section Gate capacitance). The differential gain, unity-gain bandwidth and phase margin are read from its response. The CMFB loop gain T = Vs/(VCM − Vs) adds the error pair with an ideal tail, the PMOS diode nodes of both halves, the node of M18 and the loads' gate node, with the sense network seen by both outputs and the transcapacitances of M14, M17, M19 and M3. The noise is the first stage of the section Noise at each corner's currents and first-stage output voltage, with the second stage's drain noise referred through the Miller loop.

| row | limit | tt | ss_hot | ff_cold | sf | fs | ss_hot_rc | ff_cold_rc |
|---|---|---|---|---|---|---|---|---|
| dc gain (dB) | at least 50 dB | 54.66 | 51.65 | 56.36 | 54.60 | 54.82 | 51.56 | 56.42 |
| unity gain bandwidth (MHz) | at least 200 MHz | 332.69 | 228.25 | 455.54 | 333.87 | 332.70 | 220.03 | 505.72 |
| phase margin (degrees) | at least 60 degrees | 69.01 | 71.73 | 63.21 | 68.84 | 69.20 | 68.19 | 64.31 |
| input noise (nV/rtHz) | at most 15 nV/rtHz | 7.87 | 10.22 | 6.27 | 7.86 | 7.86 | 10.22 | 6.27 |
| supply current (mA) | at most 1.5 mA | 0.930 | 0.924 | 0.943 | 0.932 | 0.928 | 0.924 | 0.943 |
| cmfb phase margin (degrees) | at least 45 degrees | 61.20 | 63.83 | 57.08 | 60.99 | 61.53 | 61.65 | 59.08 |
| p2/fu | at least 2.2 | 1.562 | 1.812 | 1.318 | 1.557 | 1.566 | 1.879 | 1.187 |
| closed-loop bandwidth (MHz), stretch | at least 20 MHz | 48.1 | 31.0 | 66.2 | 48.3 | 48.0 | 30.8 | 71.1 |

The worst corners are ss_hot_rc for the DC gain (51.56 dB) and the unity-gain bandwidth (220.0 MHz), ff_cold for the phase margin (63.2 degrees), the supply current (0.943 mA) and the CMFB margin (57.1 degrees), and ss_hot for the noise (10.22 nV/rtHz). Every prediction meets its row. The supply current is above the 0.6 mA design target, because the second stage carries 350 uA per side for the phase margin. The DC gain at tt is 54.7 dB against the 56 dB target. The predicted output common mode lies within 2 mV of VCM at every corner (0.602 V at tt, 0.541 V at ss_hot, 0.662 V at ff_cold).

The noise with the pair at half width is 11.45 nV/rtHz at ss_hot and ss_hot_rc and 7.25 to 8.97 nV/rtHz at the other corners, below the 15 nV/rtHz row everywhere, so the half-width fault is not expected to be caught by the noise row. The wide pair that holds the gain leaves the noise far below its row, and `fault:pair_half_width` says so in `signoff/pending`.

### Offset

The offset sigma is predicted from the kit's mismatch parameters in `sg13g2_moslv_mismatch.lib` (`delvto_mm` 3.9 and 2.2 mV um, `factuo_mm` 0.5 and 0.33 % um for nmos and pmos, and `dw_mm` 4 nm and `dl_mm` 2 nm on each instance). A threshold step of the pair enters whole, one of the loads by gm3/gm1, and a current-factor step of either by I/gm1. The tail and the CMFB move both sides together, and the second stage is left out.

| case | sigma of the input offset |
|---|---|
| design point at tt, one instance per device | 0.991 mV |
| design point at tt, one instance per finger | 0.895 mV |
| `offset` bench on the schematic at tt, 40 samples (the row) | 0.928 mV |
| the same, 300 samples, outside CI (OTA, section Figures on the schematic) | 0.929 mV |
| row `offset_sigma` | at most 2 mV (design target 1.2 mV) |
| gallery `pair_pmos`, threshold part | 0.984 mV |
| gallery row `pair_offset_sigma`, 40 samples | 0.796 mV (0.952 mV with 300 samples) |

The prediction with one instance per device, which is how the schematic draws each transistor, lies 6.8 % above the 40-sample figure and 6.7 % above the 300-sample one.

### Cross-check of p2

`report --cross-check` runs the second stage alone in ngspice at tt, with M5 and M7 of the design point, the first stage as an ideal transconductor into its own conductance and capacitance, Cc, the sense network and the load, and a 1 GH loop that holds the output at VCM. The deck leaves Rz out and joins Cc to the first-stage output, because the Miller approximation's p2 is the pole of the stage without it. With a 1 mohm short in Rz's place, ngspice's pole search stopped at its iteration limit on the design point of commit 2d3b2df and found no second pole. The check fails beyond 15 %.

| figure | predicted | ngspice `.pz` | ratio |
|---|---|---|---|
| p2 at tt | 519.6 MHz | 561.7 MHz | 0.925 |

### Predicted and simulated

The report sets each prediction beside the figure that signoff simulated on the schematic in the same CI run (`build/signoff/ota/spec/values.csv`, rows whose `netlist` column says `schematic`). The difference is the prediction minus the simulation, in dB and degrees for the gain and the phase margins and in percent of the simulated figure for the others. A prediction is held when it lies within 1 dB (gain), 5 % (bandwidth), 3 degrees (phase margin), 5 % (noise), 3 % (current), 3 degrees (CMFB phase margin), 25 % (offset sigma) and 5 % (closed-loop bandwidth) of the simulation at tt and ss_hot. The offset's bound is twice the 11 % standard error of a sigma taken from 40 samples, and the offset is simulated and compared at tt alone, where the row takes its samples. The report names the commit of the run it read, which is HEAD when the report runs, because `make sizing-report` runs it right after `signoff run signoff/ota.toml`. It refuses a `values.csv` older than the design point and fails when a row with a bench has no schematic figure at one of its corners. A prediction past its bound does not fail the report. It is printed as `PAST BOUND` and listed under `study:sizing_report` in `signoff/pending`.

| row | | tt | ss_hot | ff_cold | sf | fs | ss_hot_rc | ff_cold_rc |
|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | predicted | 54.657 | 51.649 | 56.355 | 54.600 | 54.818 | 51.559 | 56.417 |
| | simulated | 54.853 | 52.239 | 56.777 | 54.573 | 55.116 | 52.144 | 56.841 |
| | difference | −0.196 | −0.590 | −0.422 | +0.026 | −0.298 | −0.585 | −0.424 |
| unity-gain bandwidth (MHz) | predicted | 332.687 | 228.245 | 455.535 | 333.873 | 332.704 | 220.026 | 505.720 |
| | simulated | 333.981 | 229.850 | 461.059 | 332.577 | 336.286 | 221.935 | 512.104 |
| | difference (%) | −0.387 | −0.698 | −1.198 | +0.390 | −1.065 | −0.860 | −1.247 |
| phase margin (degrees) | predicted | 69.009 | 71.726 | 63.213 | 68.842 | 69.203 | 68.193 | 64.309 |
| | simulated | 71.109 | 73.456 | 65.448 | 70.976 | 71.298 | 69.820 | 67.011 |
| | difference | −2.100 | −1.730 | −2.234 | −2.134 | −2.096 | −1.627 | −2.702 |
| input noise (nV/rtHz) | predicted | 7.866 | 10.217 | 6.266 | 7.861 | 7.864 | 10.217 | 6.266 |
| | simulated | 7.917 | 10.295 | 6.295 | 7.953 | 7.881 | 10.294 | 6.295 |
| | difference (%) | −0.634 | −0.756 | −0.458 | −1.151 | −0.224 | −0.751 | −0.460 |
| supply current (mA) | predicted | 0.930 | 0.924 | 0.943 | 0.932 | 0.928 | 0.924 | 0.943 |
| | simulated | 0.927 | 0.918 | 0.943 | 0.928 | 0.927 | 0.918 | 0.943 |
| | difference (%) | +0.287 | +0.563 | −0.063 | +0.450 | +0.085 | +0.563 | −0.063 |
| CMFB phase margin (degrees) | predicted | 61.201 | 63.831 | 57.078 | 60.992 | 61.533 | 61.645 | 59.081 |
| | simulated | 68.060 | 70.609 | 63.847 | 67.947 | 68.038 | 68.949 | 65.463 |
| | difference | −6.859 | −6.778 | −6.769 | −6.955 | −6.506 | −7.304 | −6.383 |
| offset sigma (mV) | predicted | 0.991 | | | | | | |
| | simulated | 0.928 | | | | | | |
| | difference (%) | +6.782 | | | | | | |
| closed-loop bandwidth (MHz) | predicted | 48.057 | 31.021 | 66.151 | 48.292 | 47.971 | 30.835 | 71.135 |
| | simulated | 39.960 | 27.077 | 53.640 | 39.787 | 40.194 | 27.311 | 53.287 |
| | difference (%) | +20.261 | +14.567 | +23.325 | +21.374 | +19.349 | +12.903 | +33.494 |

Four of the fifteen predictions at tt and ss_hot are past their bounds: the CMFB phase margin at both corners and the closed-loop bandwidth at both. The CMFB margin is predicted 6.4 to 7.3 degrees below the `cmfb` bench and 4.4 to 5.8 degrees below the broken loop of the CMFB study, because the predicted loop gain near its crossing is about 17 % above the simulated one (OTA, section CMFB loop study). The prediction errs on the safe side, and the row holds at least 18.8 degrees above its limit on the schematic. The closed-loop bandwidth is predicted 13 to 33 % high, because the closed-loop mapping models the OTA as two poles set by the gain, the unity-gain frequency and the phase margin, and Rz's zero keeps the real gain near its crossing above that line (OTA, section Checks of the benches). The stretch row is met on the bench's figure. The five rows of step 8 stay within their bounds at every corner. The phase margin is predicted 1.6 to 2.7 degrees low at every corner, the closest to its bound. Holding the pair's gate-drain capacitance in the feedforward beside cdg moved the prediction from about 1.2 degrees above the simulation at tt to 2.4 degrees below it, in the comparison at the first design point's operating point (scratch runs before commit 1a93869, not kept). The term is kept, because the overlap capacitance does couple the gate to the drain and the prediction errs on the safe side. The DC gain is predicted within 0.6 dB and the bandwidth within 1.3 %. The extracted figures are compared once the layout exists (`study:sizing_report` in `signoff/pending`).

### Limits of the predictions

- Drain voltages between 0.2 and 0.3 V are read at 0.3 V, the lowest swept one. The report lists the devices (M11 at 0.202 to 0.276 V, M18 at 0.289 to 0.299 V, and the bias diodes MB1, MB2 and MB4 at 0.284 to 0.297 V).
- The second stage's noise factors are read at no more than 0.6 V, the highest drain voltage of the noise sweeps.
- The CMFB loop neglects Cgd of the loads between their gates and the first-stage outputs, the transcapacitance of the error pair and the conductance of its tail, and it reads the loop gain near its crossing about 17 % high.
- The closed-loop bandwidth rests on a two-pole OTA and reads 13 to 33 % high.
- The wiring allowances stand in for the layout until it is extracted.
