# Single-device noise

`domlet noise` puts one transistor in a common-source stage and reads its noise the way "Single-transistor noise simulation and result interpretation" (sections 1 to 5) describes it, in ngspice on the sky130A kit. The neuron's input mirror runs two such devices at 1 nA, so that is the bias we look at first.

## The bench

The source and bulk sit on the rail (ground for the nfet, 1.2 V for the pfet). The drain is loaded by an ideal current source of the chosen ID, which ngspice treats as noiseless, so everything in the output comes from the device. The gate sits on a DC source with `ac 1`, which is both the AC short and the input that the noise is referred to.

An ideal current load leaves the drain at the mercy of VG: at 1 nA the output resistance is about 4 GOhm, and a gate a millivolt off puts the device in triode. So the gate voltage is found first. A DC sweep of VGS in 0.5 mV steps runs with the drain held at VDD/2 by a voltage source, and log ID is interpolated to the target current. The noise run then replaces the drain source by the current load, and the drain settles at 0.600 V in both cases below. A run whose drain lands outside 0.2 V to 1.0 V stops with an error.

The noise analysis runs from 1 Hz to 1 GHz at 20 points a decade, and again from 0.01 Hz when the flicker corner turns out to be under 100 Hz, so the slope fit has a decade of flicker to work on. A second noise run over exactly 1 Hz to the band edge gives ngspice's own integrated totals per noise generator. Both runs set gmin to 1e-15 S, because ngspice's default of 1 pS would add about 1% to a gds near 100 pS.

## What the report holds

| line | measured | compared with |
|---|---|---|
| white level | median of the longest stretch of the output density that is flatter than 1 dB/dec | 4kT gamma gm Rout^2 with Rout = 1/gds, once with the EKV gamma and once with the effective gamma that `domlet char` stored |
| flicker corner | highest frequency under the plateau where the density is twice the white level | (K_vg gm / (4kT gamma W L))^(1/e) with K_vg, e and gamma from `summary.json` |
| slope | straight-line fit of 10 log10(S - S_white) against log10 f below fc/3 | -10 dB/dec within 1 dB/dec, and -10 ef dB/dec with the kit's `ef` read from the model card |
| integrated noise | trapezoid of the density from 1 Hz to the band edge, output and input-referred | the flicker integral with exponent e plus the white density times the band, from the stored K_vg, e and gamma |
| contributors | ngspice's integrated noise of each generator over the band | shares that add to 100% |

The gamma, K_vg and e in `summary.json` come from `domlet char` ("Device characterisation"), which runs this bench on each device at W 5 um and each L at tt, at the currents where gm/ID is 25, 15 and 8. Gamma is read from the channel thermal generator alone (its output density at 1 Hz times gds^2, over 4kT gm), K_vg from the flicker generator's share of the input density at 1 Hz times W L, and e from a fit of the flicker generator over 1 Hz to 100 Hz. A report takes the nearest stored L and interpolates in gm/ID between the three points.

## pfet_01v8_lvt, W 4 um, L 2 um, 1 nA

    domlet noise --device pfet_01v8_lvt --w 4 --l 2 --id 1n --band 10k

The device sits at VSG = 0.191 V, deep in weak inversion (gm/ID = 24.2), with Rout = 4.25 GOhm.

| line | measured | compared with | ratio |
|---|---|---|---|
| white level | 3.72e-9 V^2/Hz | EKV gamma 0.707: 5.13e-9 | 0.725 |
| | | effective gamma 0.528: 3.83e-9 | 0.970 |
| flicker corner | 23.0 Hz | 21.3 Hz | 1.08 |
| slope below 7.7 Hz | -8.81 dB/dec | -10 dB/dec within 1 dB/dec | miss |
| | | -10 ef = -8.80 dB/dec (ef 0.88) | met |
| integrated output, 1 Hz to 10 kHz | 6.07 mV rms | 6.27 mV rms | 0.938 |
| integrated input | 59.4 uV rms | 60.9 uV rms | 0.951 |
| contributors | channel thermal 97.3%, flicker 2.7% | sum 100.0% | |

![pfet_01v8_lvt noise](../data/noise/pfet_01v8_lvt_W4_L2_1e-09A_tt.png)

The corner lies near 23 Hz, so over a 10 kHz band the white noise dominates. The kit's flicker exponent of 0.88 gives -8.8 dB/dec, which is outside the 1 dB/dec window around -10, so the textbook slope is a listed miss for this device (its figure is in `signoff/pending`). The fit reads the kit's own exponent to 0.01 dB/dec. The EKV gamma, 0.71 at this inversion level, overestimates the white level by 38%; the kit's pfet behaves as if gamma were 0.53.

## nfet_01v8_lvt, W 4 um, L 2 um, 1 nA

    domlet noise --device nfet_01v8_lvt --w 4 --l 2 --id 1n --band 10k

VGS = 0.222 V, gm/ID = 30.4, Rout = 3.58 GOhm.

| line | measured | compared with | ratio |
|---|---|---|---|
| white level | 8.29e-9 V^2/Hz | EKV gamma 0.617: 3.99e-9 | 2.08 |
| | | effective gamma 1.189: 7.69e-9 | 1.08 |
| flicker corner | 11.8 Hz | 17.2 Hz | 0.688 |
| slope below 3.9 Hz | -12.00 dB/dec | -10 dB/dec within 1 dB/dec | miss |
| | | -10 ef = -12.0 dB/dec (ef 1.2) | met |
| integrated output, 1 Hz to 10 kHz | 8.96 mV rms | 8.82 mV rms | 1.03 |
| integrated input | 83.7 uV rms | 81.0 uV rms | 1.07 |
| contributors | channel thermal 99.2%, flicker 0.8% | sum 100.0% | |

![nfet_01v8_lvt noise](../data/noise/nfet_01v8_lvt_W4_L2_1e-09A_tt.png)

The nfet is the opposite case. Its effective gamma of 1.19 is nearly twice the weak-inversion n/2, so the EKV estimate is a factor of 2 low, and 1/gamma (0.84) would lie nearer the kit than the EKV value does. That is why the gamma fault of the equation layer is caught on hand values in `tests/test_physics.py` and not against a kit run. The slope of -12 dB/dec is the kit's ef of 1.2 and is a listed miss against -10. The corner estimate is 45% high because this bias (gm/ID 30) lies beyond the stored point at gm/ID 25, whose K_vg of 1.57e-10 V^2 um^2 is 44% above the 1.09e-10 V^2 um^2 that this run measures.

## Sweeps

`--sweep bias` repeats the bench at ID/10 to 10 ID and prints the input-referred flicker density at 1 Hz. `--sweep size` holds ID and takes W and L each a factor of 4 up and down (W 1, 4 and 16 um at L 2 um, L 0.5, 2 and 8 um at W 4 um), and fits that density against W L.

| device | bias: largest distance from the median (limit 3 dB) | size: slope against W L (-1 within 0.1) | residual |
|---|---|---|---|
| pfet_01v8_lvt | 1.03 dB, met | -0.937, met | 0.088 dec |
| nfet_01v8_lvt | 0.50 dB, met | -0.934, met | 0.065 dec |

![pfet_01v8_lvt size sweep](../data/noise/pfet_01v8_lvt_W4_L2_1e-09A_tt_size.png)

Both devices bear out the textbook's two rules in this range. Adding current does not buy flicker noise back, and the input-referred flicker falls with W L with an exponent within 7% of -1.

## Stored noise data

Effective gamma and K_vg (V^2 um^2) at W 5 um, VDS 0.6 V, tt, where gm/ID is 25, 15 and 8, from `make char` at 0edd202:

| device | L (um) | gm/ID 25 | gm/ID 15 | gm/ID 8 | e |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1.20 / 9.1e-11 | 1.77 / 2.3e-10 | 1.77 / 8.1e-10 | 1.20 |
| nfet_01v8_lvt | 1 | 1.19 / 1.3e-10 | 1.73 / 3.4e-10 | 1.94 / 1.2e-9 | 1.20 |
| nfet_01v8_lvt | 2 | 1.19 / 1.6e-10 | 1.74 / 4.1e-10 | 2.02 / 1.5e-9 | 1.20 |
| pfet_01v8_lvt | 0.5 | 0.58 / 2.9e-11 | 0.62 / 4.4e-11 | 0.85 / 3.4e-11 | 0.88 |
| pfet_01v8_lvt | 1 | 0.55 / 3.8e-11 | 0.70 / 4.4e-11 | 0.87 / 3.6e-11 | 0.88 |
| pfet_01v8_lvt | 2 | 0.51 / 4.3e-11 | 0.70 / 4.3e-11 | 0.84 / 3.6e-11 | 0.88 |
| nfet_03v3_nvt | 0.5 | 1.13 / 1.9e-10 | 0.92 / 4.6e-10 | 1.24 / 5.5e-10 | 1.00 |
| nfet_03v3_nvt | 0.7 | 1.33 / 1.7e-10 | 1.36 / 3.7e-10 | 1.54 / 5.9e-10 | 1.00 |
| nfet_03v3_nvt | 0.9 | 1.34 / 1.7e-10 | 1.50 / 3.3e-10 | 1.65 / 5.1e-10 | 1.00 |

The pfet's K_vg barely moves with bias, while the nfet's grows tenfold from weak to strong inversion. The nfet's bias sweep still stays within 0.5 dB, because 100 pA to 10 nA keeps a W 4 um, L 2 um device below the current density of gm/ID 25 (32 nA/um at L 2 um), where its K_vg changes little.

## Checks

`tests/test_noise.py` runs both nominal benches and holds each kind of figure to a second calculation:

| figure | compared with | held to |
|---|---|---|
| white level | 4kT gamma gm Rout^2 by hand with the stored gamma (1/gamma would be off by a factor of 3.6 on the pfet, 1.4 on the nfet) | 10% |
| integrated noise | Simpson's rule in ln f on the density that ngspice wrote, and ngspice's own total over the band | 2% |
| flicker corner | a second run whose flicker generator is taken out of the total, where flicker meets the rest | the grid step and 10% |
| slope | -10 ef from the kit's model card | 0.1 dB/dec |
| contributors | ngspice's total of all generators | 1% |
| input flicker at 1 Hz | the input density at 1 Hz less the white input level | 5% |
| stored gamma, K_vg and e | a plateau and the flicker share of a report at the same bias, and the kit's ef | 10%, 2% and 0.01 |

The reports, JSON and PNG files under `data/noise/` were made by `make noise` at commit 5614387, which runs the two nominal commands above and both sweeps of each.

## Sources for transient runs

`.noise` gives spectra only, so a transient run that must carry device noise needs sources. With `--source`, `domlet noise` runs the same bench at the given device, size and current, and writes a two-terminal subcircuit (`d s`) that drives the device's drain-current noise between its terminals. The drain-current density is the input-referred density times gm squared, which stays right above the output's capacitive roll-off. The white level is the median of that density less the flicker generator's share over 10 Hz to 1 kHz, and the 1/f amplitude at 1 Hz and the exponent come from a straight-line fit of the flicker generator's share over 1 Hz to 1 kHz. A white level that is not flat within 5%, or flicker that is not a power law within 5%, stops the command.

The subcircuit holds a current source of held Gaussian samples for the white level (`trrandom`, a new sample every 20 us, so the one-sided density is 2 sigma^2 t_s) and five first-order sections for the flicker noise, with corners at 1 Hz, 10 Hz, 100 Hz, 1 kHz and 10 kHz. Each section is a held source driving 1 MOhm in parallel with a capacitor, and a transconductance puts its node voltage back between `d` and `s`. Section k carries w A f_k^-e, where w makes a ladder of such sections give A f^-e on average over a decade for the device's own exponent (1.467 at e = 1). The ripple is -6% to +5% from 10 Hz to 1 kHz. Parameters `white` and `flicker` (both 1) switch the two parts.

`--sources TABLE` does the same for every part of a table such as `designs/lif_neuron/noise_sources.toml`, one `.lib` section a corner. A part names its block in the design's sizes, the arrangement of its units and its current at each corner. Parallel units each run at the part's current over the number of units and their densities add. Series units run at the whole current and act as one device that many times as long, with the same white level and the flicker divided by their number. A garbled or missing table, an unknown device or corner, and a current that the gate sweep cannot reach stop the command with a one-line message. `make sources` writes `benches/jitter_sources.lib` this way; its use is in "Interspike-interval jitter".
