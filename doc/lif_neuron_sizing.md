# First-cut sizing of the neuron

Every device of the neuron was first sized in these notes, from the kit's constants, the characterisation tables and a few ngspice runs. `domlet size neuron --use sensor-hub` now repeats that reasoning from the characterisation data and writes `designs/lif_neuron/sizes.toml`, which the schematics and the layout generators read; the command's steps are described at the end. The sections below keep the reasoning and the runs that first set each size. The input mirror, the membrane and the leak are drawn and signed off as cells; the spike generator, the reset with its refractory node, and the top cell that places all five are drawn at schematic level.

| cell | device | unit W x L (um) | units | why |
|---|---|---|---|---|
| lif_mirror | nfet_01v8_lvt | 4.2 x 4 | 2 a side, ABBA, one dummy at each end | 6% current mismatch at 1 nA at every corner |
| lif_membrane | nfet_01v8_lvt | 5 x 4.6 | 8, in 4 columns | 1.1 pC from the switching point to 1.2 V, for 1 kHz at 1 nA |
| lif_leak | pfet_01v8_lvt | 0.42 x 8 | 6, in series | 30 pA to 60 pA at every corner |
| spike_generator | pfet_01v8_lvt and nfet_01v8_lvt | see below | 9 devices | starved first inverter at 5 nA, gated feedback, two buffers |
| reset_refractory | pfet_01v8_lvt and nfet_01v8_lvt | see below | 4 devices | reset of at most 20 pA off at tt_hot, about 10 us of refractory hold |

## Input mirror

At 1 nA the mirror runs deep in weak inversion, so its current mismatch is the threshold mismatch times gm/ID:

    sigma(I)/I = A_VT / (sqrt(W L) n UT)

The kit lists `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456 mV um` per device, so a pair has A_VT = sqrt(2) x 5.456 = 7.72 mV um. With n = 1.3 and UT = 25.85 mV at 27 C, the mirror's 6% share of the rate mismatch needs

    W L = (7.72 / (0.06 x 1.3 x 25.85))^2 = 14.7 um^2

per device at 27 C. The project's row holds the mirror to 6% at every corner, and the thermal voltage makes the cold one the worst: at -40 C, UT is 20.1 mV and 6% needs

    W L = (7.72 / (0.06 x 1.3 x 20.1))^2 = 24.3 um^2

We take two units of 4.2 x 4 um a side, so W L = 33.6 um^2, and the estimate is 5.1% at -40 C and 4.0% at 27 C. L = 4 um keeps the output conductance low. The mirror still gains 1.17 at 1 nA with its output at 0.9 V and the diode at 0.21 V (schematic, tt), which is drain-induced barrier lowering and not mismatch. The drawn mirror with its dummies takes 146 um^2 of its 150 um^2 allotment.

The first cut was two units of 3 x 4 um a side (24 um^2, estimates 4.7% at 27 C and 6.0% at -40 C). Its 30 fixed-seed samples read 5.5% at tt_cold and met the row, but 300 samples at tt_cold read 6.24% and missed it (`signoff sim signoff/lif_neuron.toml mirror_ratio --corner tt_cold --samples 300`). A 30-sample sigma/mean has a spread of about 13% of itself, so the gate alone could not tell. Within the allotment, the drawn area goes as (W + 1.17 um)(6 L + 3.24 um) for this row of six devices (a fit that matches every size drawn here to 0.1 um^2), and at these sizes a wider unit costs a little less area than a longer one for the same W L. The four sizes tried, all clean in DRC and LVS and run with the same 300 samples at tt_cold: 4 x 4.5 um (156 um^2, 5.0%), 3.5 x 5 um (155 um^2, 5.4%), 4 x 5 um (172 um^2, 5.1%) and 5 x 4 um (168 um^2, 5.0%), all over the allotment. 4.2 x 4 um reads 5.43% at tt_cold and 4.32% at tt over 300 samples.

The mirror's noise is mostly shot noise. Two devices at 1 nA give 4qI over 10 kHz, or 2.5 pA rms, which is 0.25% of the bias. Flicker noise adds to that, and the schematic bench reads 0.36%, far inside the 5% row.

## Membrane capacitor

The gate capacitance of an nfet_01v8_lvt falls as the gate voltage drops, because the channel leaves strong inversion. An AC run on a 5 x 5 um gate (source, drain and bulk grounded, tt) gives 171 fF at 0.6 V and 191 fF at 1.2 V, so 6.8 fF/um^2 to 7.6 fF/um^2. Averaged over the swing from 1.2 V down to a 0.6 V switching point it is 7.4 fF/um^2 (trapezoid over 0.1 V steps). For 1.2 pC over 0.6 V the average capacitance must be 2.0 pF, which needs 271 um^2 of gate. Twelve units of 5 x 4.6 um give 276 um^2, or 1.22 pC, and fit an array of four columns and three rows.

The real switching point is set by the starved first inverter, and the spike generator below puts it at 341 mV at tt. Over that swing the twelve units held 1.64 pC (a ramp of the schematic membrane from 0.35 V to 1.2 V at tt), and the first neuron fired at 670 Hz at 1 nA. The rate is the mirror's 1.13 nA of net current over the charge, so 1 kHz wants about 1.1 pC. Eight units give 1.10 pC from 0.34 V, and four columns of two rows keep the array square enough. The membrane_charge row now holds the charge from 0.34 V to 1.2 V to 0.9 pC to 1.3 pC; the extracted membrane reads 1.10 pC to 1.12 pC over the five corners (the sign-off run at commit 9ac1f1d).

## Spike generator

The first inverter is starved from the supply side by a pfet whose gate sits at `vsp`, so the current it can push into its output `a` is the starving current. As `vmem` falls, the inverter's nfet gives way where it carries no more than that current, and that is the switching point. The bench makes `vsp` from a diode-connected copy of the starving pfet (0.42 x 4 um) fed by 5 nA, half of the 15 nA that the energy budget allows, which lowers the conduction along the slow ramp. The switching point, read by the quiescent bench from a DC sweep of the held `vmem`:

| corner | tt | ss | ff | tt_cold | tt_hot | ss at -40 C | ff at 85 C |
|---|---|---|---|---|---|---|---|
| switching point (mV) | 341 | 370 | 311 | 406 | 286 | 433 | 255 |

The feedback nfet (0.42 x 1 um) has its gate on `a` and pulls `vmem` to ground once `a` rises, through a gating nfet whose gate is the refractory node `rn`. Two inverters buffer `a` into the active-high `spike`: a slow one of 0.42 x 2 um devices, so that the starved node drives a small gate only, and a driver (pfet 1 x 1 um, nfet 0.42 x 0.5 um) for the 50 fF load. Every pfet that is held off across the supply has L of 1 um or more.

Most of the energy per spike is the first inverter's current on the way down. Once `vmem` falls below about 0.7 V its pfet conducts, and until the switching point the path carries up to the starving current from `vdd` to ground. At tt the spike_energy bench reads 5.4 pJ at 1 kHz, of which Q VDD is 1.3 pJ; a sum of the held supply current over the time the ramp spends at each voltage accounts for the rest to within 30% (`tests/test_neuron.py`).

## Reset and refractory

When the spike rises, an nfet (0.42 x 0.5 um) pulls `rn` to ground. A low `rn` turns on the reset pfet, which restores `vmem` to `vdd`, and turns off the gating nfet, so the reset never fights the feedback. `rn` then climbs back through a pfet whose gate is `vrf` (0.42 x 4 um, copied by a bias diode fed by 2 nA) into its own capacitance and a 1 x 1 um MOS capacitor, and the reset stays on until `rn` passes the reset pfet's threshold. Since `rn` is not the input of any inverter, its slow climb draws no crossing current.

The reset pfet is 0.42 x 6 um. The characterisation's off-current table gives 23.4 pA at L 4 um and 14.5 pA at L 6 um at tt_hot for W 0.42 um, so 6 um is the shortest listed length that keeps the 20 pA budget. Its on-current restores the eight-unit membrane within the hold, and the dead time at 10 nA is about 8 us, inside the 10 us budget: the transfer bench's period there is 107.2 us at tt, against 98.8 us for the membrane's 1.10 pC over the 11.13 nA of net current that the cell draws with `vmem` held at mid-swing (a DC run of the rate bench with `vmem` held, as `tests/test_neuron.py` does).

The spike ends when the reset lifts `vmem` back over the switching point, so it is short. It lasts 147 ns to 268 ns into 50 fF over the five corners at 100 pA and 10 nA, and the rows spike_width_min and spike_width_max hold it to 137 ns to 274 ns, the maximum twice the minimum. The margin is thin at both ends, because the width follows the reset's drive and the delays of the buffers, which move by 1.8 times from tt_cold to tt_hot. The bench integrates with a tighter truncation error (`trtol=1`), since at the default the edges of a 200 ns pulse on a millisecond ramp came out up to 30% off: runs at 20 ns steps read 139 ns to 264 ns, and the first sign-off of the neuron, at default tolerances, read 139 ns to 254 ns.

## Leak

The leak is a long pfet_01v8_lvt from vdd to vmem, biased by vlk. A bias generator makes vlk from a diode-connected copy of the leak fed by a reference current, so the leak is a 1:1 mirror copy that tracks the corner. The reference is 40 pA.

The first cut was a single 1 x 8 um device. It gave 40 pA to 51 pA over the five corners, but at the fast and hot crossing (ff at 85 C) it carried 159 pA. There the device leaks 136 pA at VGS = 0, more than the 40 pA reference, so the bias diode sits at a VSG of 8 mV with the same 8 mV across it, far out of saturation, and the copy in saturation carries four times the reference. The diode must carry its reference well above its own off-current at every corner, so the stack is made weak. Six devices of 0.42 x 8 um in series act as one device of W/L = 1/114, about a fourteenth of the first cut. The leak then tracks within 39.6 pA to 41.1 pA over the five corners and reads 51 pA at ff and 85 C. A stack of three gave 64 pA there. L = 8 um a device also keeps the drain-induced gain small, so the leak changes by only 0.5 pA between vmem at 0.9 V and at 0.6 V.

## Schematic figures

These come from `signoff sim signoff/lif_neuron.toml BENCH --schematic --corner CORNER` for each bench and corner, run on the schematics of the three core cells at the sizes of commit 0017b10, with the mirror at 4.2 um units and the membrane still at twelve units. The mirror ratio spread is over 30 mismatch samples at tt (`signoff sim signoff/lif_neuron.toml mirror_ratio --schematic --corner tt`). The figures on the extracted cells are in the sign-off report.

| figure | tt | ss | ff | tt_cold | tt_hot |
|---|---|---|---|---|---|
| mirror noise, 1 Hz to 10 kHz (% of 1 nA) | 0.364 | 0.365 | 0.363 | 0.352 | 0.368 |
| membrane charge, 0.6 V to 1.2 V (pC) | 1.221 | 1.215 | 1.226 | 1.231 | 1.213 |
| leak at vmem 0.9 V (pA) | 40.1 | 39.9 | 40.3 | 39.8 | 40.7 |
| leak at vmem 0.6 V (pA) | 40.5 | 40.3 | 40.7 | 40.3 | 41.1 |

The mirror ratio's sigma/mean over 30 samples at tt is 3.8% on the schematic, against the 4.0% estimate above. On the extracted mirror the 30 samples of the sign-off read 3.8% at tt, ss and ff, 3.2% at tt_hot and 4.8% at tt_cold (`signoff sim signoff/lif_neuron.toml mirror_ratio --corner CORNER --samples 30`). The leak at the two crossings, from `signoff sim signoff/lif_neuron.toml leak --schematic --corner ff --at temp=85` and the same at ss and -40 C, is 50.8 pA and 39.6 pA at vmem 0.9 V.

## Crossings

Each bench was run once on the extracted cells at the two crossings that the corner ranges allow, slow and cold (ss at -40 C) and fast and hot (ff at 85 C), with `signoff sim signoff/lif_neuron.toml BENCH --corner ss --at temp=-40` and the same at ff and `temp=85`, after the mirror was widened and while the membrane had twelve units. All rows are met there. The leak's two crossings are rows of the sign-off (leak_slow_cold and leak_fast_hot), since the first-cut leak missed at ff and 85 C; the others stay as this record.

| figure | ss, -40 C | ff, 85 C |
|---|---|---|
| mirror noise, 1 Hz to 10 kHz (% of 1 nA) | 0.353 | 0.367 |
| mirror ratio sigma/mean, 30 samples (%) | 4.76 | 3.16 |
| mirror ratio sigma/mean, 300 samples (%) | 5.43 | 3.64 |
| membrane charge, 0.6 V to 1.2 V (pC) | 1.236 | 1.227 |
| leak at vmem 0.9 V (pA), from the sign-off rows | 39.6 | 51.0 |

## The whole neuron on the schematic

The sign-off run at commit 9ac1f1d (`signoff run signoff/lif_neuron.toml`) holds every binding row's schematic item at the five corners. The extracted items wait for the neuron's layout.

| figure | tt | ss | ff | tt_cold | tt_hot | limit |
|---|---|---|---|---|---|---|
| quiescent supply current (nA) | 0.036 | 0.011 | 0.383 | 0.008 | 1.03 | at most 100 |
| energy per spike at 1 kHz (pJ) | 5.43 | 4.17 | 6.99 | 3.92 | 7.52 | at most 20 |
| rate span, 100 pA to 10 nA | 131.0 | 132.0 | 137.2 | 132.1 | 132.1 | at least 100 |
| rate at 1 nA (Hz) | 984 | 1010 | 956 | 1047 | 935 | 707 to 1414 (stretch) |
| net current at the raised start (pA) | 39.2 | 39.2 | 42.8 | 39.5 | 26.9 | at least 20 |
| spike width, narrower and wider (ns) | 187, 212 | 189, 219 | 200, 213 | 139, 153 | 204, 254 | 130 to 260 |

Every transfer curve rises at each step, no spike comes in 50 ms at rest at any corner or in any of the 30 mismatch samples at tt, and the rate mismatch at 1 nA is 4.2% over 30 samples at tt against the 15% row. The mirror's 3.8% is most of it.

The shortest benches were run once at the two crossings (`signoff sim signoff/lif_neuron.toml BENCH --schematic --corner ss --at temp=-40`, and the same at ff and `temp=85`):

| figure | ss, -40 C | ff, 85 C |
|---|---|---|
| rate at 1 nA (Hz) | 1087 | 823 |
| energy per spike at 1 kHz (pJ) | 2.73 | 13.6 |
| quiescent supply current (nA) | 0.008 | 6.28 |
| net current at the raised start (pA) | 39.3 | 127 |
| spike width at 100 pA and 10 nA (ns) | 166, 190 | the 100 pA level does not fire |

At ff and 85 C the lvt reset pfet leaks about 125 pA into `vmem` and the leak 51 pA, more than the 120 pA that a 100 pA input becomes in the mirror, so the 100 pA level never fires there. A standard-threshold pfet_01v8 of 0.42 x 1 um would leak 18 fA there with about the same on-current, but it would also take the lvt reset's 14 pA out of the rest margin at tt_hot, which would then fall under the 20 pA row. The miss is listed in `signoff/pending` (domlet:crossing:ff_hot_100p); the five corners of the specification are met.

## `domlet size`

`domlet size neuron --use sensor-hub` reads the use profile `designs/lif_neuron/uses/sensor-hub.toml` (supply, corners, input range, rate at 1 nA, the budgets of the plan and a few choices such as the starving current and the leak's reference), the characterisation summaries and tables under `data/char/`, and works through five steps. Each prints the budget it sizes for, what it reads and what it chooses. Where the tables lack a figure, it runs a short ngspice deck at each corner of the profile, one thread a run, in `build/size/<profile>/`.

| step | reads | rule | sensor-hub gives |
|---|---|---|---|
| mirror | A_VT of the summary's match section (8.39 mV um), n at tt, gm/gds at gm/ID 25 | L where the longest table's gm/gds, scaled with L, reaches 200, to the nearest 0.5 um; W L for 90% of the 6% share at the coldest corner; at most the mirror's 150 um^2 as drawn | 2 units of 4.3 x 4 um a side (the share asks for 4.85 um, the allotment stops it at 4.3), 5.72% at tt_cold |
| spike generator | DC sweep of the first inverter at its 5 nA starving current, every corner | input pair at the minimum width and the shortest pfet length allowed held off across the supply | 0.42 x 1 um, switching point 286 mV to 406 mV |
| membrane | mirror's output at 1 nA with `vmem` at mid-swing (a run a corner); the C(V) table of nfet_01v8_lvt at L 2 um | units of 5 x 4.6 um for the rate at 1 nA, in whole rows of four | 8 units |
| leak | the stack's own off-current at the fast and hot crossing, then the stack's current at every corner and that crossing (runs) | the shortest stack of 0.42 x 8 um whose off-current is at most half the reference, held to the 30 pA to 60 pA window | 6 units, 39.8 pA to 51.4 pA |
| reset and refractory | off-current table of pfet_01v8_lvt at W 0.42 um | the shortest listed L under 20 pA at every corner | 0.42 x 6 um |

The logic devices (buffer, driver, feedback and gating devices, the refractory set device and capacitor, the current sources) keep the structure of the sections above. The hand sizes differ from the command's in one place: the mirror's units are 4.3 um, where the notes took 4.2 um. The cells are built from the generated file, and the fault patches of the mirror follow it.

The command also writes `designs/lif_neuron/sizing.json`, with the predicted switching point, charge per spike, mirror gain, rate at each transfer level, span, rate mismatch, energy per spike and quiescent current at every corner, and the area. The rates take the dead time as its 10 us budget, the mismatch is the mirror's alone, and the energy is Q VDD plus the starving current over the time the ramp spends between the input pfet's threshold and the switching point. Against the figures of the sign-off run at commit 05334b2 at tt (`signoff run signoff/lif_neuron.toml`, schematic items unless named):

| figure | predicted (sizing.json) | simulated | ratio |
|---|---|---|---|
| switching point (mV) | 341 | 341, quiescent bench | 1.00 |
| charge per spike (pC) | 1.056 | 1.111, membrane bench on the extracted membrane from 0.34 V | 0.95 |
| rate at 100 pA (Hz) | 70.2 | 71.2, transfer bench | 0.99 |
| rate at 1 nA (Hz) | 1033 | 984, rate bench | 1.05 |
| rate at 10 nA (Hz) | 9726 | 9323, transfer bench | 1.04 |
| span | 138.5 | 130.9 | 1.06 |
| rate mismatch at 1 nA | 4.4% (the mirror alone) | 4.2% over 30 samples | 1.05 |
| energy per spike at 1 kHz (pJ) | 3.78 | 5.44 | 0.69 |
| quiescent current (nA) | 0.017 | 0.036 | 0.47 |
| area (um^2) | 1525, of which 1100 the allotments of the parts not drawn | 425 for the three drawn cells; the rest is not drawn | |

The energy is 31% low: the crossing current does not stop at the switching point but goes on while the feedback and the reset act, and the buffers draw their own. The quiescent current is the off-current sum of the tables, 17 pA at tt. The sign-off keeps ngspice's default gmin, which adds about 9 pA of its 36 pA (the quiescent bench run alone with gmin at 1e-15 S reads 27 pA), and the junctions and devices that the sum leaves out make up the rest. `tests/test_size.py` holds the rate at 1 nA and the charge per spike to 30% of a run of the rate bench and of a ramp of the membrane from the predicted switching point, and the switching point to 1% of the quiescent bench's sweep. After the sign-off, `make check-signed` (in CI too) holds the same two figures to 30% of the sign-off's own `spec/values.csv`.

A profile that cannot be met stops with the budget and its figure, and leaves both files as they were; a second profile, `wearable.toml` (500 Hz at 1 nA, 50 pA to 20 nA), is sized into `designs/lif_neuron/sized/wearable/` and never touches the cells' files. It needs 16 membrane units for the halved rate, with the same mirror, leak and reset.
