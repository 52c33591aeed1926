# Pair matching

`domlet match` measures how far two identical transistors of the kit drift apart, and fits the Pelgrom law to it ("Physical origins and mathematical description of noise and mismatch", sections 2 to 4). The neuron's rate mismatch row and the size of its input mirror rest on the constant A_VT that comes out.

## The bench

Each run loads the kit's `tt_mm` section, in which every device draws its own threshold shift, with a fixed seed. The run holds one pair per area, each device on its own drain source at VDS = 0.1 V and all gates on one sweep in 1 mV steps. Every device but the native one is square (W = L = sqrt(area)). The native device keeps L at 0.8 um, inside its bins, and takes W of 1.25, 5 and 20 um for 1, 4 and 16 um^2.

| quantity | how it is read |
|---|---|
| VT | gate voltage where ID = 100 nA W/L (constant-current method), by log interpolation |
| beta | (ID(1.2 V) - ID(1.0 V)) / (0.2 V x VDS), in the linear region |
| dVT, dbeta/beta | a minus b for each pair, beta over the pair's mean |

Forty runs, seeds 1 to 40, give sigma(dVT) and sigma(dbeta/beta) per area. A_VT is fitted to sigma = A_VT / sqrt(W L) through the origin with weights 1/sigma^2. Its 95% interval comes from the chi-square spread of the sample variances, with (runs - 1) degrees of freedom for each area. The law is judged on the same data in log form: the slope of log sigma against log W L must hold -0.5 within its 95% interval. Each log sigma has the same variance, 1 / (2 (runs - 1)), which is the 1/sigma^2 weighting again, and over 1 to 16 um^2 it gives the slope a standard deviation of 0.058, so a 1/(W L) law at -1 lies far outside. A_beta is fitted the same way and reported as a 95% upper bound, because the kit models no beta mismatch and an interval on a standard deviation never holds zero.

The kit's constant is read by name from `models_global.spice`. It is given per device, so a pair's A_VT is sqrt(2) times it.

## Results

The neuron's three devices were run by `make match` at commit b17ab29, which runs

    domlet match --device DEVICE --areas 1,4,16

for each of them. The synapse's two pfets are not in `make match`. Their reports were made in a clean clone of commit 23208cc with

    domlet match --device pfet_01v8 --areas 1,4,16 --out data/match --jobs 4

and the same command for pfet_01v8_hvt.

| device | sigma(dVT) at 1 / 4 / 16 um^2 (mV) | A_VT (mV um) | 95% interval | kit, sqrt(2) x constant | slope (interval) | A_beta bound (%um) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 8.34 / 3.49 / 1.64 | 7.15 | 6.34 to 8.20 | 7.72, inside | -0.586 (-0.699 to -0.473), met | 0.16 |
| pfet_01v8_lvt | 15.06 / 6.28 / 3.91 | 14.15 | 12.55 to 16.23 | 15.40, inside | -0.486 (-0.600 to -0.373), met | 0.30 |
| nfet_03v3_nvt | 15.56 / 6.13 / 2.80 | 12.54 | 11.12 to 14.38 | 8.49, outside | -0.618 (-0.731 to -0.505), miss | 0.31 |
| pfet_01v8 | 8.66 / 4.62 / 2.18 | 8.86 | 7.85 to 10.16 | 8.28, inside | -0.497 (-0.611 to -0.384), met | 3.91 |
| pfet_01v8_hvt | 7.75 / 3.61 / 1.76 | 7.31 | 6.48 to 8.38 | 7.78, inside | -0.535 (-0.649 to -0.422), met | 6.35 |

![nfet_01v8_lvt matching](../data/match/nfet_01v8_lvt.png)

The two lvt devices follow the kit's own constant and the square-root law. The mean dVT of every pair is within three standard errors of zero, so the runs show no systematic offset. The beta bounds are small but not zero: the kit draws only VT, and a VT shift moves the linear-region slope a little through mobility degradation, which the two-point beta picks up.

The native device misses both lines, and the kit's model card says why. Its `delvto` scales the draw by 1.37 (0.026 x 10/W + 0.974), so the pair constant is sqrt(2) x 6.0 x 1.37 x (0.26/W + 0.974) mV um, or 13.7, 11.9 and 11.5 mV um at W of 1.25, 5 and 20 um. The fitted 12.54 mV um lies among those, and the factor that falls with W steepens the slope past -0.5. Both misses are listed in `signoff/pending` with their figures. For sizing, the native's constant should be taken from this fit and not from the kit's listed parameter.

![nfet_03v3_nvt matching](../data/match/nfet_03v3_nvt.png)

The synapse's two pfets follow their kit constants and the square-root law too. pfet_01v8 reads A_VT 8.86 mV um against sqrt(2) x 5.856 = 8.28 mV um, and pfet_01v8_hvt reads 7.31 mV um against sqrt(2) x 5.5 = 7.78 mV um, both inside their intervals, and both slopes hold -0.5. Their mean dVT is within 1.2 standard errors of zero at every area.

Their threshold lies near 1 V, so over the first few hundred millivolts of the gate sweep the current sits flat on ngspice's floor. The VT extraction asks only the part of the sweep above a thousandth of the 100 nA W/L current to rise at every step, which lets these sweeps through (commit 23208cc). Before that change `domlet match` refused them with "the drain current does not rise at every step of the gate sweep".

Their A_beta bounds of 3.91 %um and 6.35 %um are no current-factor figure. The beta points at 1.0 V and 1.2 V lie in strong inversion for the neuron's devices, but for these two they lie at the edge of conduction. In the tt tables of L 2 um at VDS = 0.1 V, gm/ID is 17 at 1.0 V and 7.5 at 1.2 V for pfet_01v8, and 18 and 11 for pfet_01v8_hvt, against 2.8 and 2.0 for pfet_01v8_lvt. Both points sit where the current still depends strongly on VT, so the two-point beta measures threshold mismatch near threshold. The kit models no current-factor mismatch for these devices either, because their cards draw only a `delvto`, so the bound should not be used to size them.

![pfet_01v8 matching](../data/match/pfet_01v8.png)

## Matching in the characterisation summary

`domlet char` runs the same 40 seeds on a single pair at each device's reference area of 4 um^2 (2 x 2 um, and 5 x 0.8 um for the native device) and stores A_VT with its interval and the A_beta bound in the `match` section of `summary.json`. The neuron's three devices come from `make char` at 0edd202, and the synapse's two pfets from `domlet char --device pfet_01v8,pfet_01v8_hvt --jobs 4` at 23208cc:

| device | A_VT (mV um) | 95% interval | A_beta bound (%um) |
|---|---|---|---|
| nfet_01v8_lvt | 8.39 | 6.87 to 10.77 | 0.19 |
| pfet_01v8_lvt | 15.08 | 12.36 to 19.37 | 0.37 |
| nfet_03v3_nvt | 13.51 | 11.07 to 17.34 | 0.37 |
| pfet_01v8 | 8.67 | 7.11 to 11.14 | 5.60 |
| pfet_01v8_hvt | 7.73 | 6.33 to 9.92 | 8.21 |

These differ from the 4 um^2 row of the match report although the seeds are the same, because ngspice hands out the random draws in the order of the devices in the deck, and the two decks hold different devices. Each is a sample of 40, with an interval of about -18% to +28% on one area. The kit's pair constant lies inside the interval for both pfets, and their A_beta bounds carry the same caveat as in the match reports.

## Checks

| what | compared with | held to |
|---|---|---|
| the A_VT fit | a noise-free table from a known A_VT over 1, 4 and 16 um^2, and at one 4 um^2 area where a fit against W L doubles it | 1% |
| the weighting | (sum 1/A_i) / (sum 1/A_i^2) by hand, and more than 5% away from an unweighted fit | 1e-9 |
| the law | slope -0.5 and zero residual on a noise-free table; its standard deviation 0.058 by hand | 1e-9, 0.002 |
| dVT extraction | a tt pair whose second device is raised by a delvto of 5 mV with `alter` | 0.1 mV |
| VT and beta | log interpolation and the linear-region slope on made-up currents | 1e-9 |
| A_beta | zero, as a 95% upper bound under 0.5 %um | |

The planted fault sigma_against_wl (`tests/faults/sigma_against_wl.patch`) fits sigma against 1/(W L). It reads A_VT 33% high over 1, 4 and 16 um^2 and twice as high at one 4 um^2 area, and `tests/test_match.py` fails under it in signoff's fault check.
