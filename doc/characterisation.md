# Device characterisation

`domlet char` measures the three transistors that the neuron is built from and the two pfets that the synapse adds, so that sizing works from the kit's own curves and not from textbook constants. The neuron's tables, plots and summaries under `data/char/` were made by `make char`, which then ran

    domlet char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt

at commit 0edd202 on the sky130A kit of open_pdks 1.0.493. Each `summary.json` names its run (command, kit sections, kit file with its date and hash, commit) beside every figure it holds. The kit's files are all stamped 1970-01-01 by its installer, so the hash and the release identify the kit, not the date.

The synapse's pfet_01v8 and pfet_01v8_hvt were run on the same kit in a clean clone of commit 23208cc with

    domlet char --device pfet_01v8,pfet_01v8_hvt --jobs 4

so their folders hold the tt, ss and ff tables, the off-current at all five corners, the noise points at tt and the matching section. `make char` now names all six devices (the mirror's nfet_01v8 below) and runs the same steps for each.

## What is run

For each device, corner and L, one ngspice process sweeps a device of W = 5 um over VGS in 10 mV steps and VDS from 50 mV to 1.2 V in 50 mV steps, with source and bulk tied, and saves the operating-point vectors `id`, `gm`, `gds`, `gmbs`, `cgg` and `vth`. The pfet is swept with negative voltages, and its table holds magnitudes (VSG, VSD and the current out of the drain).

| device | L (um) | VGS sweep | note |
|---|---|---|---|
| nfet_01v8_lvt | 0.5, 1, 2 | 0 V to 1.2 V | |
| pfet_01v8_lvt | 0.5, 1, 2 | 0 V to 1.2 V | |
| nfet_03v3_nvt | 0.5, 0.7, 0.9 | -0.6 V to 1.2 V | its bins end at L 0.908 um, and its threshold lies below 0 V at L 0.5 um |
| pfet_01v8 | 0.5, 1, 2 | 0 V to 1.2 V | the synapse's output device is W 20 um, L 0.5 um |
| pfet_01v8_hvt | 0.5, 1, 2, 4 | 0 V to 1.2 V | the synapse's time-constant device is W 1 um, L 4 um |

A second run per device and corner holds devices of W 0.42 um and 5 um off (VGS = 0, VDS = 1.2 V) over a list of L from the device's shortest bin to 8 um, and reads the drain current. The list of pfet_01v8 goes on to 16 um. That of pfet_01v8_hvt ends at 6 um and leaves out 0.5 um, because the kit's ss cards of that device give a negative pclm at W 0.42 um for L 0.5 um and for L 8 um and longer, and ngspice stops on them. Sweeps run at tt, ss and ff at 27 C, and the off-current runs also at tt at -40 C (tt_cold) and 85 C (tt_hot).

At tt, each table is then used to set up a noise run per L at each of the currents where gm/ID is 25, 15 and 8, with the common-source bench of "Single-device noise". A target that the sweep never reaches gets no run. They give the effective gamma, K_vg and the flicker exponent e that sizing and the noise report use. In all, the five devices take 115 runs (48 sweeps, 25 off-current runs and 42 noise runs), and the matching pair at tt, described in "Pair matching", adds 40 runs per device.

Every run loads its kit section from a header under `build/models/` that holds the section's `.param` lines and its `.include` lines with whole paths. A test compares the drain current of each device from such a header with a `.lib` load of `sky130.lib.spice` at one bias, to 0.1%. The runs go to a pool of one worker per core, one ngspice thread each, in run folders under `build/char/`.

A size that falls in none of the device's model bins is refused before ngspice starts. The bins are read from the kit's `models_fet.spice`, so an nfet_03v3_nvt of L 1 um is refused with its L 0.5 um to 0.908 um range in the message.

## The files

| file | what it holds |
|---|---|
| `<corner>_L<l>.csv` | one row per VGS and VDS: `id_w` (A/um), `gm_id` (1/V), `gm_gds`, `ft` (Hz, gm / 2 pi cgg), `gmb_gm`, `cgg_w` (F/um) and `vth` (V) |
| `<corner>.png` | ID/W, gm/gds and fT against gm/ID at VDS = 0.6 V, one curve per L |
| `offcurrent.csv`, `offcurrent.png` | drain current of the off device per corner, W and L |
| `summary.json`, section `noise` | per L at tt and gm/ID 25, 15 and 8 (no entry where the sweep never reaches it): the current, VGS, effective gamma, K_vg (V^2 um^2) and e |
| `summary.json`, section `char` | per corner and L at VDS = 0.6 V: `vth`, the greatest gm/ID and the slope factor n = 1 / (UT gm/ID max), and `vgs`, `id_w`, `gm_gds`, `ft` and `cgg_w` where gm/ID falls through 25, 15 and 8 on the strong side of its peak (`null` where it never does); per W and L, the greatest off-current over the corners and the corner that gives it |

The `match` section of the same `summary.json` holds A_VT and the A_beta bound of one pair at tt, described in "Pair matching". A later `domlet char` run over some corners or lengths replaces only those entries, and a corner's plot keeps the curves of lengths that earlier runs left in the folder.

## Reading the tables

The gm/ID plot is the one to size from. Pick the inversion level from the current and the gain you need, then read the current density, and W follows from ID / (ID/W). For the pfet at tt:

![pfet_01v8_lvt at tt](../data/char/pfet_01v8_lvt/tt.png)

At gm/ID = 25 an L 2 um pfet carries 0.13 nA per um of width, so a 1 nA device wants W near 8 um. Its gm/gds falls from 129 at gm/ID = 15 to 105 at 25. The figures at 27 C, VDS = 0.6 V:

| device | corner | L (um) | vth (V) | n | ID/W at gm/ID 15 (A/um) | gm/gds at 15 | fT at 15 (Hz) |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt | 1 | 0.483 | 1.27 | 1.61e-6 | 85 | 7.7e8 |
| nfet_01v8_lvt | ss | 1 | 0.505 | 1.27 | 1.57e-6 | 85 | 7.5e8 |
| nfet_01v8_lvt | ff | 1 | 0.461 | 1.27 | 1.64e-6 | 85 | 7.9e8 |
| pfet_01v8_lvt | tt | 1 | 0.444 | 1.42 | 1.43e-7 | 53 | 1.2e8 |
| pfet_01v8_lvt | ss | 1 | 0.538 | 1.42 | 1.60e-7 | 54 | 1.4e8 |
| pfet_01v8_lvt | ff | 1 | 0.350 | 1.45 | 1.26e-7 | 52 | 1.1e8 |
| nfet_03v3_nvt | tt | 0.5 | -0.188 | 1.53 | 3.17e-6 | 9 | 1.2e10 |
| nfet_03v3_nvt | tt | 0.9 | 0.036 | 1.14 | 1.53e-6 | 19 | 2.8e9 |
| pfet_01v8 | tt | 0.5 | 0.983 | 1.27 | 5.27e-7 | 114 | 5.5e8 |
| pfet_01v8 | ss | 0.5 | 0.997 | 1.27 | 5.13e-7 | 119 | 5.4e8 |
| pfet_01v8 | ff | 0.5 | 0.969 | 1.27 | 5.41e-7 | 108 | 5.6e8 |
| pfet_01v8_hvt | tt | 4 | 1.095 | 1.21 | 6.82e-8 | 1081 | 8.4e6 |
| pfet_01v8_hvt | ss | 4 | 1.115 | 1.21 | 6.67e-8 | 1085 | 8.3e6 |
| pfet_01v8_hvt | ff | 4 | 1.075 | 1.21 | 6.97e-8 | 1077 | 8.6e6 |

The greatest gm/ID sits at the first point of the sweep for every device and corner, so n is read from the flat weak-inversion end of the curve. The nfet's n of 1.27 at L 1 um is close to the 1.3 that "First-cut sizing of the neuron" assumed.

![nfet_01v8_lvt at tt](../data/char/nfet_01v8_lvt/tt.png)

The native device needs care. Its two L bins behave like two different devices: at L 0.5 um the threshold is -0.19 V at tt and -0.23 V at ff, while the 0.6 um to 0.908 um bin puts it near +0.04 V with n = 1.14. At L 0.5 um and ff its gm/ID never reaches 25 within the sweep, which is why the sweep starts at -0.6 V. From 0 V it would have started at a gm/ID near 8.

![nfet_03v3_nvt at tt](../data/char/nfet_03v3_nvt/tt.png)

The rows of the two synapse pfets are at the synapse's lengths. Both have a threshold near 1 V, so within the sweep to 1.2 V their gm/ID falls to 8 only for pfet_01v8 of L 0.5 um at tt and ff (at VGS 1.19 V and 1.18 V). At ss, at L 1 um and longer, and for the hvt device at every length and corner, it never does. Their curves show a kink near gm/ID 17 to 18 that the kit's model gives. The hvt device of L 4 um has 19.3 fF of gate per um of width at gm/ID 15 and 9.7 fF at gm/ID 25, at tt.

The synapse's time constant is C UT / (kappa I_tau), where kappa = 1/n of its output device, a pfet_01v8 of L 0.5 um. At that length, with n read at VGS = 0:

| corner | n | kappa |
|---|---|---|
| tt | 1.268 | 0.789 |
| ss | 1.266 | 0.790 |
| ff | 1.269 | 0.788 |

The corners move kappa by less than 0.3%. tt_cold and tt_hot have no sweep, because the sweeps run at 27 C only.

![pfet_01v8 at tt](../data/char/pfet_01v8/tt.png)

The noise points of the two pfets at their synapse lengths, W 5 um at tt:

| device | L (um) | gm/ID | ID | VGS (V) | gamma | K_vg (V^2 um^2) | e |
|---|---|---|---|---|---|---|---|
| pfet_01v8 | 0.5 | 25 | 2.57 nA | 0.649 | 0.645 | 1.14e-10 | 1.00 |
| pfet_01v8 | 0.5 | 15 | 2.64 uA | 1.020 | 0.859 | 1.11e-10 | 1.00 |
| pfet_01v8 | 0.5 | 8 | 18.6 uA | 1.194 | 1.032 | 1.31e-10 | 1.00 |
| pfet_01v8_hvt | 4 | 25 | 0.589 nA | 0.816 | 0.285 | 1.98e-11 | 0.88 |
| pfet_01v8_hvt | 4 | 15 | 0.341 uA | 1.148 | 0.412 | 2.46e-11 | 0.88 |

Because gm/ID never falls to 8 within the sweep, pfet_01v8 has no noise point at 8 at L 1 um and 2 um, and the hvt device has none at any length. At L 2 um, where both were run, the hvt device's K_vg is 8 to 10 times lower than that of pfet_01v8 (2.44e-11 against 1.90e-10 at gm/ID 15, 1.92e-11 against 1.91e-10 at 25).

## Off-current

The off-current table decides the lengths of every device that is held off against a node carrying picoamps. ngspice's default gmin of 1 pS across each junction adds 1.2 pA at 1.2 V, more than a long device really leaks at tt_cold, so the off-current runs set gmin to 1e-15 S. The figures below are the drain current of a pfet_01v8_lvt of W 0.42 um:

| L (um) | tt | ff | tt_hot |
|---|---|---|---|
| 0.35 | 2.44 nA | 46.9 nA | 32.1 nA |
| 0.5 | 60 pA | 1.73 nA | 1.47 nA |
| 1 | 4.5 pA | 107 pA | 157 pA |
| 4 | 0.57 pA | 9.4 pA | 23.4 pA |
| 6 | 0.36 pA | 5.3 pA | 14.5 pA |
| 8 | 0.26 pA | 3.6 pA | 10.4 pA |

The L 0.35 um and L 1 um figures at tt and ff agree with the single-device runs in "Tool notes" (2.44 nA, 46.9 nA, 4.5 pA and 107 pA). The 24 pA at L 4 um and 11.5 pA at L 8 um at tt_hot in "domlet architecture" (Synapse) are these figures plus the 1.2 pA of the default gmin. At L 1 um and tt_hot the table reads 157 pA, above the 82 pA to 125 pA that "domlet architecture" (Budgets) gives for ff and tt_hot. A reset pfet of L 4 um leaks 23.4 pA at tt_hot, over the 20 pA budget of the reset, and L 6 um is the shortest in the list that meets it.

![pfet_01v8_lvt off-current](../data/char/pfet_01v8_lvt/offcurrent.png)

The nfet_01v8_lvt leaks far less. At W 0.42 um its worst corner is tt_hot, with 4.3 pA at L 1 um and 0.84 pA at L 8 um. The native device is on at VGS = 0 (0.46 uA at L 0.9 um and ff), so its "off-current" is its zero-bias current.

The synapse's pfet_01v8 and pfet_01v8_hvt leak less again. At W 0.42 um, for the lengths that the synapse uses:

| device | L (um) | ff | tt_hot |
|---|---|---|---|
| pfet_01v8 | 0.15 | 81.9 pA | 299 pA |
| pfet_01v8 | 0.5 | 12.7 fA | 49.0 fA |
| pfet_01v8_hvt | 4 | 13.3 fA | 14.2 fA |

Of these, only the pfet_01v8 of L 0.15 um leaks in picoamps. At L 0.25 um it still reads 9.2 pA at tt_hot, and from L 0.5 um on neither device reaches 0.1 pA at any corner. From L 2 um on, both devices read 11 fA to 28 fA at every corner, at W 5 um as at W 0.42 um, and tt_cold reads within 1 fA of tt_hot. That is a floor of the simulation that does not follow the temperature, not a leakage that the table resolves, so a figure near it should be taken as an upper bound. The pfet_01v8_lvt of the same size leaks 1.47 nA at L 0.5 um and tt_hot, against 49.0 fA here.

![pfet_01v8 off-current](../data/char/pfet_01v8/offcurrent.png)

## The mirror's standard nfet

The neuron's input mirror moved to nfet_01v8 when the low-threshold mirror leaked too much into `vmem` at ff and 85 C (see "First-cut sizing of the neuron", section Rest at the fast and hot crossing). `make char` names it as a sixth device, and `make match` measures its pairs. The off-current table of every device gained the two crossings as corners, `ss_cold` (ss at -40 C) and `ff_hot` (ff at 85 C), and a third width of 1 um. The sizing reads a width between two columns on a straight line, and the kit's width bins bend that line: a pfet_01v8_lvt of 1 x 1 um leaks 698 pA at tt_hot in a single-device run, where the 0.42 um and 5 um columns give 263 pA at 1 um. The tables, plots and summaries of all six devices were made by `make char` on the working tree committed as 3c6f01f.

At L 4 um and ff and 85 C the two nfets leak as follows (pA):

| device | W 0.42 um | W 1 um | W 5 um |
|---|---|---|---|
| nfet_01v8_lvt | 3.07 | 7.74 | 27.6 |
| nfet_01v8 | 1.32 | 1.72 | 8.90 |

The standard device also matches better for its area. Its 2 x 2 um pairs in the characterisation read A_VT = 5.58 mV um against 8.39 mV um for nfet_01v8_lvt, and `make match` reads 5.77 mV um (5.12 to 6.62 mV um) over three areas, which leaves the kit's constant of sqrt(2) x 3.356 mV um = 4.75 mV um outside the interval. That miss is listed in `signoff/pending`, and the sizing uses the measured figure. Its slope factor n is 1.41 to 1.44 at tt, where nfet_01v8_lvt has 1.25 to 1.36.

## Checks

`tests/test_char.py` holds the characterisation to a second calculation at one point each:

| figure | compared with | held to |
|---|---|---|
| gm | finite difference of ID over +-10 mV of VGS, nfet L 1 um at VGS 0.5 V | 2% |
| gds | finite difference of ID over +-50 mV of VDS, at VGS 0.6 V | 2% |
| ID/W | a single run at W 6 um (same model bin), at VGS 0.8 V | 1% |
| fT | gm / (2 pi cgg) by hand from a single operating point | 0.1% |
| off-current | a single device at ff with the same gmin | 0.1% |
| n | 1 / (UT gm/ID max) by hand, on a fresh nfet run and on the committed summaries of pfet_01v8 (L 0.5 um) and pfet_01v8_hvt (L 4 um) at tt | 1e-6 |
| section header | a `.lib` load at VGS 0.6 V for every device, and at VGS 1.1 V for the synapse's two pfets | 0.1% |

The same ID/W check at VGS 0.5 V is a listed miss. There, near threshold, the bin's width terms still move VT, and W 6 um carries 1.02% less per um than W 5 um.

Two more checks are listed misses for pfet_01v8 and pfet_01v8_hvt, each with its row in `signoff/pending`. The section header agrees with the `.lib` load for both at VGS 0.6 V (L 1 um, W 5 um), but there they carry 0.11 nA and 7.1 pA, under the 1 nA that the check asks for to be sure the device conducts. The same comparison at VGS 1.1 V, where they carry 2.5 uA and 0.92 uA, is met. A second check expected more than 1 pA at tt_hot from every device of W 0.42 um at the longest L in its list, where these two read 12.5 fA (L 16 um) and 13.3 fA (L 6 um). That expectation was wrong for standard- and high-threshold devices, as it was for the nfet_01v8_lvt (0.84 pA at L 8 um).

How long the characterisation takes, against the same runs loaded through `.lib`, is in "Characterisation time".
