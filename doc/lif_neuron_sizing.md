# First-cut sizing of the neuron

Every device of the neuron was first sized in these notes, from the kit's constants, the characterisation tables and a few ngspice runs. `domlet size neuron --use sensor-hub` now repeats that reasoning from the characterisation data and writes `designs/lif_neuron/sizes.toml`, which the schematics and the layout generators read; the command's steps are described at the end. The sections below keep the reasoning and the runs that first set each size. The five parts (input mirror, membrane, leak, spike generator, and the reset with its refractory node) are drawn and pass DRC, LVS, extraction and LEF in the sign-off. The top cell places them and passes the same checks.

| cell | device | unit W x L (um) | units | why |
|---|---|---|---|---|
| lif_mirror | nfet_01v8 | 0.8 x 8 | 2 a side, ABBA, one dummy at each end | 6% current mismatch at 1 nA at every corner, and at most 10 pA off into `vmem` at rest with the feedback nfet, at every corner and at ff and 85 C |
| lif_membrane | nfet_01v8_lvt | 5 x 4.6 | 8, in 4 columns | 1.1 pC from the switching point to 1.2 V, for 1 kHz at 1 nA |
| lif_leak | pfet_01v8_lvt | 0.42 x 8 | 6, in series | 30 pA to 60 pA at every corner |
| spike_generator | pfet_01v8_lvt and nfet_01v8_lvt | see below | 9 devices | starved first inverter at 5 nA, gated feedback, two buffers |
| reset_refractory | pfet_01v8 (reset and capacitor), pfet_01v8_lvt and nfet_01v8_lvt | see below | 4 devices | reset of at most 20 pA off at every corner and at ff and 85 C, `vmem` back to `vdd` at every corner |

## Input mirror

At 1 nA the mirror runs deep in weak inversion, so its current mismatch is the threshold mismatch times gm/ID:

    sigma(I)/I = A_VT / (sqrt(W L) n UT)

The kit lists `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456 mV um` per device, so a pair has A_VT = sqrt(2) x 5.456 = 7.72 mV um. With n = 1.3 and UT = 25.85 mV at 27 C, the mirror's 6% share of the rate mismatch needs

    W L = (7.72 / (0.06 x 1.3 x 25.85))^2 = 14.7 um^2

per device at 27 C. The project's row holds the mirror to 6% at every corner, and the thermal voltage makes the cold one the worst: at -40 C, UT is 20.1 mV and 6% needs

    W L = (7.72 / (0.06 x 1.3 x 20.1))^2 = 24.3 um^2

We take two units of 4.2 x 4 um a side, so W L = 33.6 um^2, and the estimate is 5.1% at -40 C and 4.0% at 27 C. L = 4 um keeps the output conductance low. The mirror still gains 1.17 at 1 nA with its output at 0.9 V and the diode at 0.21 V (schematic, tt), which is drain-induced barrier lowering and not mismatch. The drawn mirror with its dummies takes 146 um^2 of its 150 um^2 allotment.

The first cut was two units of 3 x 4 um a side (24 um^2, estimates 4.7% at 27 C and 6.0% at -40 C). Its 30 fixed-seed samples read 5.5% at tt_cold and met the row, but 300 samples at tt_cold read 6.24% and missed it (`signoff sim signoff/lif_neuron.toml mirror_ratio --corner tt_cold --samples 300`). A 30-sample sigma/mean has a spread of about 13% of itself, so the gate alone could not tell. Within the allotment, the drawn area goes as (W + 1.17 um)(6 L + 3.24 um) for this row of six devices (a fit that matches every size drawn here to 0.1 um^2), and at these sizes a wider unit costs a little less area than a longer one for the same W L. The four sizes tried, all clean in DRC and LVS and run with the same 300 samples at tt_cold: 4 x 4.5 um (156 um^2, 5.0%), 3.5 x 5 um (155 um^2, 5.4%), 4 x 5 um (172 um^2, 5.1%) and 5 x 4 um (168 um^2, 5.0%), all over the allotment. 4.2 x 4 um reads 5.43% at tt_cold and 4.32% at tt over 300 samples.

The mirror has since moved to nfet_01v8 at 0.8 x 8 um, for its off-current at ff and 85 C (section Rest at the fast and hot crossing).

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

When the spike rises, an nfet (0.42 x 0.5 um) pulls `rn` to ground. A low `rn` turns on the reset pfet, which restores `vmem` to `vdd`, and turns off the gating nfet, so the reset never fights the feedback. `rn` then climbs back through a pfet whose gate is `vrf` (0.42 x 4 um, copied by a bias diode fed by 1 nA) into its own capacitance and a 2 x 2 um pfet_01v8 capacitor (gate on `rn`, source, drain and body at `vdd`), and the reset stays on until `rn` passes vdd - |VT| of the reset pfet. Since `rn` is not the input of any inverter, its slow climb draws no crossing current.

The reset pfet is a standard-threshold pfet_01v8 of 0.42 x 1.05 um. The next section gives the choice and both designs' figures. With the slower hold of 1 nA the dead time at 10 nA is about 10.4 us at tt, just over the 10 us budget: the transfer bench's period there is 109.2 us (9157 Hz), against 98.8 us for the membrane's 1.10 pC over the 11.13 nA of net current at mid-swing. The span row is met with room (118.6 to 144.9 against 100).

The spike ends when the reset lifts `vmem` back over the switching point, so it is short. On the schematic it lasts 156 ns to 210 ns into 50 fF over the five corners at 100 pA and 10 nA, and the rows spike_width_min and spike_width_max hold it to 137 ns to 274 ns, the maximum twice the minimum. The width follows the reset's drive and the fall of the starved node `a`, which the input nfet discharges with only tens of nA just over the switching point, so it moves with temperature and with every fF on `a` (see the extracted parts below). The bench integrates with a tighter truncation error (`trtol=1`), since at the default the edges of a 200 ns pulse on a millisecond ramp came out up to 30% off: runs at 20 ns steps read 139 ns to 264 ns for the lvt reset, and the first sign-off of the neuron, at default tolerances, read 139 ns to 254 ns.

## Choice of the reset device

The lvt reset of 0.42 x 6 um keeps the 20 pA budget at the five corners (14.5 pA at tt_hot), but at ff and 85 C it leaks 129 pA into `vmem`, and with the leak's 51 pA that is more than the 120 pA that a 100 pA input gives through the mirror, so the 100 pA level never fires at that crossing. A standard-threshold pfet_01v8 leaks at most 1.2 pA there. It conducts only while `rn` is below vdd - |VT|, though, and at the lvt reset's size it turns off a few microseconds after the spike and leaves `vmem` at 0.56 V to 0.75 V, short of `vdd`. We made it work with three changes together. The reset is shortened for more drive, first to 0.42 x 1.2 um and then, once the extracted parts showed a wider spike at cold (see the layouts below), to 0.42 x 1.05 um. The hold is fed by 1 nA instead of 2 nA, so `rn` stays low for longer. And the 1 x 1 um nfet capacitor on `rn` becomes a 2 x 2 um pfet capacitor on `vdd`, because an nfet gate capacitor is depleted when `rn` is near ground, where the pfet's channel stays inverted. The lvt reset's leak had also added about 14 pA up into `vmem` at tt_hot, which the rest margin lost with it, so the leak's reference rises from 40 pA to 48 pA (the leak then reads 47.8 pA to 58.6 pA, inside its window at the five corners and both crossings).

The row reset_level holds `vmem`'s highest point between the second and third spikes at 1 nA to at least 1170 mV at every corner and at both crossings (a membrane left 30 mV short of `vdd` loses about 4% of the charge of a spike). It runs on parts_reset, a bench of the five parts wired as the top cell, so it runs on the extracted parts. The spike width rows spike_width_parts at the five corners and spike_width_fast_hot and spike_width_slow_cold at the crossings run on parts_spike_width, the same wiring. Both designs on the schematic, from `signoff sim signoff/lif_neuron.toml BENCH --schematic` at the five corners and `--at temp=-40,85` (standard reset at commit 774b9ef; lvt reset at commit e6e906d with its sizes and bias currents put back in a copy):

| figure | lvt 0.42 x 6 um, 2 nA, 40 pA | pfet_01v8 0.42 x 1.05 um, 1 nA, 48 pA | row |
|---|---|---|---|
| reset level, five corners (mV) | 1210.7 to 1213.2 | 1210.3 to 1217.6 | at least 1170 |
| reset level, ss at -40 C and ff at 85 C (mV) | 1206.7, 1210.3 | 1211.5, 1210.0 | at least 1170 |
| spike width, five corners (ns) | 147 to 268 | 156 to 210 | 137 to 274 |
| spike width at ss, -40 C (ns) | 171, 199 | 192, 226 | 137 to 274 |
| spike width at ff, 85 C (ns) | the 100 pA level does not fire | 137, 139 | 137 to 274 |
| net current at the raised start (pA) | 26.5 (tt_hot) to 42.8 | 21.1 (tt_hot) to 47.6 | at least 20 |
| quiescent supply current (nA) | 0.008 to 1.04 | 0.008 to 1.06 | at most 100 |
| energy per spike at 1 kHz (pJ) | 3.92 to 7.57 | 3.91 to 7.53 | at most 20 |
| rate span | 130.9 to 137.3 | 118.6 to 144.9 | at least 100 |
| rate at 1 nA (Hz) | 935 to 1048 | 940 to 1043 | 707 to 1414 (stretch) |
| rate mismatch, 30 samples a corner (%) | 3.6 to 5.2 | 3.6 to 5.4 | at most 15 |

The standard reset meets every row, where the lvt reset misses the fast and hot crossing, so we keep the standard reset. Its rest margin at tt_hot is thin (21.1 pA against 20 pA), and over 30 mismatch samples at tt_hot the net current spreads from 14.8 pA to 27.4 pA, although no sample fires in 50 ms. The reset lengths tried on the extracted parts, with the spike widths at ff and 85 C and at ss and -40 C (ns, 100 pA and 10 nA, from the parts_spike_width decks of `signoff sim` with the reset's L changed in the extracted netlist, on the reworked spike generator):

| reset L (um) | ff, 85 C | ss, -40 C |
|---|---|---|
| 1.2 | 165, 167 | 238, 285 |
| 1.1 | 152, 153 | 230, 274.2 |
| 1.05 | 145, 146 | 227, 269 |
| 1.0 | 138, 139 | 223, 266 |

`domlet size` makes the same choice: it takes each lvt length that the off-current table keeps under the budget at the five corners, runs each at the five corners and at ff and 85 C, adds the standard reset, and keeps the first that stays under 20 pA everywhere.

## Leak

The leak is a long pfet_01v8_lvt from vdd to vmem, biased by vlk. A bias generator makes vlk from a diode-connected copy of the leak fed by a reference current, so the leak is a 1:1 mirror copy that tracks the corner. The reference was 40 pA while the reset was an lvt device and is 48 pA with the standard reset (see the choice of the reset device). The figures of this section are those of the 40 pA reference.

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

### The whole neuron at the crossings

`make crossings` runs the whole neuron's shortest benches on the extracted top cell at both crossings: rate, quiescent, rest_margin, leak, parts_reset and spike_width, each with `signoff sim signoff/lif_neuron.toml BENCH --samples 0 --corner ss --at temp=-40` and the same at ff and `temp=85`. The specification names one supply, 1.2 V, so there is no supply range to cross, and the neuron has no resistor or MIM capacitor, since the membrane is a MOS gate that follows the transistor corner. The figures below are from `make crossings` at 7c0da07, and the rate from its rerun at 8a7d42c, after the rate bench took trtol=1. With ngspice's default trtol it had read 923.1 Hz at ss and -40 C, 3.6% slow ("Interspike-interval jitter", section Accuracy of the run); the rerun gave every other figure of the table again. Every row of the sign-off is met at both crossings. The rows kept at a crossing are leak_*, reset_level_*, spike_width_*, and the rest rows at ff and 85 C (section Rest at the fast and hot crossing).

| figure | limit | ss, -40 C | ff, 85 C |
|---|---|---|---|
| rate at 1 nA (Hz) | 707 to 1414, stretch | 957.1 | 808.9 |
| switching point of the first inverter (mV) | | 433.4 | 255.2 |
| net current into `vmem` at rest, 100 mV above the switching point (pA) | at least 20 | 48.05 | 49.80 |
| spikes in 50 ms at rest | none | 0 | 0 |
| climb of `vmem` in 50 ms at rest (mV) | at least 1 | 666.6 | 837.9 |
| supply current at rest (nA) | at most 100 | 0.00001 | 6.06 |
| leak at `vmem` 0.9 V and at the switching point (pA) | 30 to 60 | 47.76, 48.01 | 57.89, 58.04 |
| reset level between spikes at 1 nA (mV) | at least 1170 | 1211.7 | 1212.6 |
| the same on the top cell, from the rate bench (mV) | | 1198.4 | 1202.0 |
| spike width at 100 pA and at 10 nA (ns) | 137 to 274 | 224, 269.3 | 148, 149.4 |

The widest spike at ss and -40 C (269.3 ns) and the narrowest at ff and 85 C (148 ns) are the spike width's small margins, much as before the mend (269.0 ns and 145 ns on the extracted parts in the sign-off run at fd97d2f).

## The whole neuron on the schematic

With the standard reset, `signoff sim signoff/lif_neuron.toml BENCH --schematic --corner tt,ss,ff,tt_cold,tt_hot` at commit 774b9ef holds every binding row's schematic item at the five corners. The extracted items wait for the top cell's layout.

| figure | tt | ss | ff | tt_cold | tt_hot | limit |
|---|---|---|---|---|---|---|
| quiescent supply current (nA) | 0.036 | 0.011 | 0.383 | 0.008 | 1.06 | at most 100 |
| energy per spike at 1 kHz (pJ) | 5.49 | 4.23 | 7.02 | 3.91 | 7.53 | at most 20 |
| rate span, 100 pA to 10 nA | 141.6 | 142.6 | 140.3 | 144.9 | 118.6 | at least 100 |
| rate at 1 nA (Hz) | 983 | 1014 | 953 | 1043 | 940 | 707 to 1414 (stretch) |
| rate mismatch at 1 nA, 30 samples (%) | 4.2 | 4.2 | 4.2 | 5.4 | 3.6 | at most 15 |
| net current at the raised start (pA) | 46.9 | 47.2 | 46.0 | 47.6 | 21.1 | at least 20 |
| spike width, narrower and wider (ns) | 165, 175 | 156, 170 | 188, 191 | 187, 210 | 163, 166 | 137 to 274 |

Every transfer curve rises at each step, and no spike comes in 50 ms at rest at any corner or in any of the 30 mismatch samples at tt. The mirror's 3.8% is most of the rate mismatch. With the mirror at a sixteenth of its area (the fault mirror_sixteenth_area) the same row reads 13.8%, 13.8%, 13.7%, 17.8% and 11.6% at the five corners, over the limit at tt_cold, so the sign-off catches that fault on the schematic item (sign-off run at 774b9ef).

The shortest benches were run once at the two crossings (`signoff sim signoff/lif_neuron.toml BENCH --schematic --corner ss --at temp=-40`, and the same at ff and `temp=85`, at commit 774b9ef):

| figure | ss, -40 C | ff, 85 C |
|---|---|---|
| rate at 1 nA (Hz) | 1071 | 914 |
| energy per spike at 1 kHz (pJ) | 2.77 | 13.5 |
| quiescent supply current (nA) | 0.008 | 7.47 |
| net current at the raised start (pA) | 47.3 | 8.0 |
| spike width at 100 pA and 10 nA (ns) | 192, 226 | 137, 139 |

At ff and 85 C the rest margin is only 8 pA, because the mirror's and the spike generator's off-currents grow there, but no spike comes in 50 ms. The spike width at both crossings and the reset level are rows on the benches of the parts, on the extracted cells.

## Layouts of the spike generator and the reset

Both parts are drawn by laygo2 generators on our sky130 templates (`layout/spike_generator.py`, `layout/reset_refractory.py`) from `sizes.toml`, and pass DRC, LVS, extraction and LEF in the sign-off (sizes and areas from the sign-off run at 774b9ef).

| cell | size (um) | area (um^2) | allotment (um^2) |
|---|---|---|---|
| spike_generator | 14.47 x 5.455 | 78.9 | 400, with the rings |
| reset_refractory | 9.54 x 3.37 | 32.2 | 200 |

The spike generator's pfets stand in a top row inside one closed n+ tap ring, drawn inside their n-well with 0.18 um of well around the tap and tied to `vdd` on met1. The nfets stand in a bottom row inside one closed p+ substrate ring tied to `vss`. Each inverter's nfet sits under its pfet. `make check-guard` (`layout/check_guard.py`, KLayout Python) reads the GDS and prints what it measured: both rings closed, 92 contacts each, 5 of 5 nfets and 4 of 4 pfets inside, a least enclosure of 0.270 um for both rings, 0.180 um of well around the n+ ring, each ring tied to its rail. The reset cell holds the refractory source, the reset and the pfet capacitor in one n-well with an n+ tap on `vdd`, over the set nfet with its p+ tap on `vss`.

The first drawing of the spike generator carried 4.05 fF of wiring on the starved node `a`, 0.93 fF of it to `b`, and the spike on the extracted parts came out 30% wider than on the schematic at cold (267 ns and 302 ns at tt_cold against 203 ns and 228 ns, with the reset at 0.42 x 1.2 um, from `signoff sim signoff/lif_neuron.toml parts_spike_width` on the first drawing, and the spike width bench on the schematic at e6e906d). The reason is the way the spike ends. The second inverter trips while `a` is still near 0.5 V, so the feedback never latches hard, and at the end of the spike the input nfet discharges `a` with only tens of nA while the reset lifts `vmem` over the switching point. Every fF on `a` costs tens of ns there, and the coupling to `b` costs twice, because `b` swings the other way. Removing the spike generator's wiring capacitors from the extracted netlist of that run's tt_cold deck, and running it again in ngspice, brought the width back to 209 ns and 234 ns. We redrew the cell so that `a` runs on li1 lines at the gate heads and crosses between the rows only once, and `vmem` runs under the nfets. That cut `a` to 2.52 fF (0.20 fF to `b`, 0.29 fF to `vmem`) and the width at tt_cold to 239 ns and 269 ns (parts_spike_width on the extracted parts at c2d40e0). The slow and cold crossing still read 285 ns there, so the reset was shortened to 1.05 um (table above).

The post-layout check of the parts runs the spike width bench on the five parts wired as the top cell (parts_spike_width), on the extracted cells of the sign-off and on their schematics (`signoff sim signoff/lif_neuron.toml parts_spike_width --corner tt,ss,ff,tt_cold,tt_hot`, with and without `--schematic`, at commit 774b9ef). The switching point is the DC sweep of the switching_point bench on the spike generator alone, run the same way at the five corners and at ss and -40 C and ff and 85 C on the first drawing of the spike generator, whose sizes are those of today; a DC sweep does not see the wiring.

| corner | schematic width (ns) | extracted width (ns) | switching point, schematic and extracted (mV) |
|---|---|---|---|
| tt | 165, 175 | 194, 205 | 341, 341 |
| ss | 156, 170 | 184, 199 | 370, 370 |
| ff | 188, 191 | 204, 205 | 311, 311 |
| tt_cold | 187, 210 | 219, 247 | 406, 406 |
| tt_hot | 163, 166 | 177, 180 | 286, 286 |
| ss, -40 C | 192, 226 | 227, 269 | 433, 433 |
| ff, 85 C | 137, 139 | 145, 146.5 | 255, 255 |

The extracted parts add 5% to 19% to the width, most at cold. The switching point is a DC figure and does not move with the wiring. The widest figure, 269 ns at the slow and cold crossing, leaves 5 ns to the 274 ns row, and the narrowest, 145 ns at the fast and hot crossing, 8 ns to the 137 ns row. The top cell adds the wiring between the parts, mostly on `vmem`, and its spike reads 178 ns to 249 ns at the five corners (next section).

## The neuron laid out whole

The top cell (`layout/lif_neuron.py`) places the five parts as their own generators draw them and is extracted with wire resistance. It measures 30.41 x 22.97 um, 698.5 um^2 against the 2000 um^2 row and our goal of 1000 um^2.

| part | area (um^2) |
|---|---|
| membrane | 230.6 |
| mirror with its dummies | 149.0 |
| spike generator in its rings | 78.9 |
| leak | 45.7 |
| reset and refractory | 32.2 |
| wiring and spacing between the parts | 162.0 |

The membrane sits at the bottom with the leak beside it, the mirror spans both, and the spike generator and the reset stand on top. Every binding row and every row of our own is met on the extracted neuron at every corner. The table gives each row's figure on the schematic (`signoff sim signoff/lif_neuron.toml BENCH --schematic --corner tt,ss,ff,tt_cold,tt_hot`) and on the extracted top cell (`signoff run signoff/lif_neuron.toml`), both at commit c7d7f94. Commit e1329ff then coarsened the benches' largest time step, which moved single runs at tt on the extracted neuron by at most 0.3%. In the CI run at 6297f44 the rate mismatch over 30 samples reads 4.1% to 6.5% (7.2% at tt_cold before), and every other row moved by less than 1%.

| row | unit | corner | schematic | extracted | extracted / schematic |
|---|---|---|---|---|---|
| quiescent_current | nA | tt | 0.0359 | 0.0358 | 0.998 |
| quiescent_current | nA | ss | 0.0108 | 0.0108 | 0.993 |
| quiescent_current | nA | ff | 0.3830 | 0.3829 | 1.000 |
| quiescent_current | nA | tt_cold | 0.0084 | 0.0084 | 0.991 |
| quiescent_current | nA | tt_hot | 1.06 | 1.07 | 1.010 |
| energy_per_spike | pJ | tt | 5.48 | 5.59 | 1.020 |
| energy_per_spike | pJ | ss | 4.22 | 4.30 | 1.020 |
| energy_per_spike | pJ | ff | 7.01 | 7.25 | 1.034 |
| energy_per_spike | pJ | tt_cold | 3.91 | 3.99 | 1.021 |
| energy_per_spike | pJ | tt_hot | 7.52 | 7.66 | 1.019 |
| rate_span |  | tt | 141.5 | 139.5 | 0.986 |
| rate_span |  | ss | 142.2 | 140.2 | 0.986 |
| rate_span |  | ff | 140.4 | 138.6 | 0.987 |
| rate_span |  | tt_cold | 144.8 | 143.3 | 0.990 |
| rate_span |  | tt_hot | 118.5 | 119.6 | 1.009 |
| rate_monotonic |  | tt | 1.00 | 1.00 | 1.000 |
| rate_monotonic |  | ss | 1.00 | 1.00 | 1.000 |
| rate_monotonic |  | ff | 1.00 | 1.00 | 1.000 |
| rate_monotonic |  | tt_cold | 1.00 | 1.00 | 1.000 |
| rate_monotonic |  | tt_hot | 1.00 | 1.00 | 1.000 |
| rate_mismatch |  | tt | 4.18% | 4.86% | 1.163 |
| rate_mismatch |  | ss | 4.19% | 4.86% | 1.161 |
| rate_mismatch |  | ff | 4.15% | 4.86% | 1.170 |
| rate_mismatch |  | tt_cold | 5.86% | 7.18% | 1.225 |
| rate_mismatch |  | tt_hot | 5.80% | 4.10% | 0.707 |
| mirror_noise | % | tt | 0.3644 | 0.3649 | 1.001 |
| mirror_noise | % | ss | 0.3652 | 0.3657 | 1.001 |
| mirror_noise | % | ff | 0.3635 | 0.3640 | 1.001 |
| mirror_noise | % | tt_cold | 0.3528 | 0.3532 | 1.001 |
| mirror_noise | % | tt_hot | 0.3689 | 0.3691 | 1.000 |
| cell_area | um^2 | the bounding box of lif_neuron | not drawn | 698.5 | |
| rate_corner_low | Hz | tt | 982.3 | 962.1 | 0.980 |
| rate_corner_low | Hz | ss | 1013.9 | 992.8 | 0.979 |
| rate_corner_low | Hz | ff | 952.9 | 933.1 | 0.979 |
| rate_corner_low | Hz | tt_cold | 1043.9 | 1025.7 | 0.983 |
| rate_corner_low | Hz | tt_hot | 940.2 | 917.6 | 0.976 |
| quiescent_spike_count |  | tt | 0.0000 | 0.0000 | equal |
| quiescent_spike_count |  | ss | 0.0000 | 0.0000 | equal |
| quiescent_spike_count |  | ff | 0.0000 | 0.0000 | equal |
| quiescent_spike_count |  | tt_cold | 0.0000 | 0.0000 | equal |
| quiescent_spike_count |  | tt_hot | 0.0000 | 0.0000 | equal |
| quiescent_vmem_rise | mV | tt | 755.2 | 755.2 | 1.000 |
| quiescent_vmem_rise | mV | ss | 726.7 | 726.8 | 1.000 |
| quiescent_vmem_rise | mV | ff | 783.8 | 783.9 | 1.000 |
| quiescent_vmem_rise | mV | tt_cold | 691.2 | 691.3 | 1.000 |
| quiescent_vmem_rise | mV | tt_hot | 669.5 | 633.5 | 0.946 |
| quiescent_net_current | pA | tt | 46.91 | 46.96 | 1.001 |
| quiescent_net_current | pA | ss | 47.23 | 47.20 | 0.999 |
| quiescent_net_current | pA | ff | 46.00 | 45.99 | 1.000 |
| quiescent_net_current | pA | tt_cold | 47.55 | 47.63 | 1.002 |
| quiescent_net_current | pA | tt_hot | 21.11 | 20.13 | 0.954 |
| spike_width_min | ns | tt | 165.0 | 195.0 | 1.182 |
| spike_width_min | ns | ss | 157.0 | 184.0 | 1.172 |
| spike_width_min | ns | ff | 188.0 | 205.0 | 1.090 |
| spike_width_min | ns | tt_cold | 188.0 | 221.0 | 1.176 |
| spike_width_min | ns | tt_hot | 163.0 | 178.0 | 1.092 |
| spike_width_max | ns | tt | 175.0 | 207.4 | 1.185 |
| spike_width_max | ns | ss | 170.7 | 201.4 | 1.180 |
| spike_width_max | ns | ff | 192.8 | 207.6 | 1.077 |
| spike_width_max | ns | tt_cold | 210.1 | 249.1 | 1.185 |
| spike_width_max | ns | tt_hot | 166.3 | 182.0 | 1.094 |
| reset_level | mV | tt | 1210.3 | 1213.7 | 1.003 |
| reset_level | mV | ss | 1211.1 | 1211.4 | 1.000 |
| reset_level | mV | ff | 1210.3 | 1210.0 | 1.000 |
| reset_level | mV | tt_cold | 1217.6 | 1214.8 | 0.998 |
| reset_level | mV | tt_hot | 1212.7 | 1212.6 | 1.000 |
| reset_level_slow_cold | mV | ss temp=-40 | 1211.5 | 1210.2 | 0.999 |
| reset_level_fast_hot | mV | ff temp=85 | 1210.0 | 1213.6 | 1.003 |
| spike_width_parts_min | ns | tt | 165.0 | 194.0 | 1.176 |
| spike_width_parts_min | ns | ss | 156.0 | 184.0 | 1.179 |
| spike_width_parts_min | ns | ff | 188.0 | 204.0 | 1.085 |
| spike_width_parts_min | ns | tt_cold | 187.0 | 219.0 | 1.171 |
| spike_width_parts_min | ns | tt_hot | 163.0 | 177.0 | 1.086 |
| spike_width_parts_max | ns | tt | 174.8 | 205.1 | 1.173 |
| spike_width_parts_max | ns | ss | 169.9 | 198.9 | 1.171 |
| spike_width_parts_max | ns | ff | 190.5 | 205.1 | 1.077 |
| spike_width_parts_max | ns | tt_cold | 209.7 | 246.6 | 1.176 |
| spike_width_parts_max | ns | tt_hot | 165.6 | 179.6 | 1.085 |
| spike_width_fast_hot_min | ns | ff temp=85 | 137.0 | 145.0 | 1.058 |
| spike_width_fast_hot_max | ns | ff temp=85 | 139.3 | 146.5 | 1.052 |
| spike_width_slow_cold_min | ns | ss temp=-40 | 192.0 | 227.0 | 1.182 |
| spike_width_slow_cold_max | ns | ss temp=-40 | 226.0 | 269.0 | 1.190 |

The extracted neuron is a little slower than its schematic (2% lower rate), because the top cell adds about 3.4 fF of wiring to `vmem`, and the spike is 10% to 18% wider, mostly from the wiring on the starved node. The rate mismatch reads 4.1% to 7.2% over 30 samples a corner, the worst at tt_cold. The thinnest rows are the rest margin at tt_hot (20.1 pA against 20 pA, where the schematic reads 21.1 pA) and the wider spike at tt_cold (249 ns against 274 ns). With the mirror at a sixteenth of its area the extracted rate mismatch reads 11.9%, 11.9%, 11.9%, 15.5% and 10.0% at the five corners, over the limit at tt_cold, so the fault is caught there (sign-off run at c7d7f94).

The wiring capacitance of `vmem` and of the starved node is read from the extracted netlist of the sign-off (`domlet.wiring.net_ff`, every capacitor between a piece of the net and another net) and worked out by hand from the drawn shapes of the net in the GDS (`domlet.wiring.drawn_net_ff`, the area and edge of each layer's wires times the kit's constants to the substrate, from its Magic technology file):

| net | extracted (fF) | from the drawn wires (fF) | ratio |
|---|---|---|---|
| vmem | 20.61 | 11.46 (poly 3.42, li1 2.36, met1 4.20, met2 1.47) | 0.56 |
| xspike_a, the starved node | 2.52 | 1.93 (poly 0.92, li1 0.74, met1 0.10, met2 0.16) | 0.76 |

The hand figure counts each wire to the substrate only. It misses the coupling to neighbouring wires, which on `vmem` is mostly the membrane's met1 straps over its vss li1 stripes (15.8 fF of the 20.6 fF go to vss). `tests/after_signoff/test_wiring_study.py` holds both ratios between 0.45 and 1.0 after every sign-off, so a factor of 2 either way fails.

## Rest margin over mismatch

With no input `vmem` rests at `vdd`, and the leak must hold it there against every current that pulls it down. We measure that margin as the net current that the cell drives up into `vmem` held 100 mV above the switching point. The row quiescent_net_current_mc holds it to at least 5 pA in every one of 30 mismatch samples at tt, on the extracted top cell. Its bench, rest_margin, is the DC part of the quiescent bench on its own: the sweep of the held `vmem` that finds the first inverter's switching point, and the operating point 100 mV above it, with the same cell, load and bias branches and no transient.

The row replaced quiescent_spike_count_mc, which ran the quiescent bench's 50 ms transient in each of the 30 samples and counted the spikes. A count over 50 ms sees only a sample that falls the 100 mV to the switching point within that time, so it passes a sample that nets a little current down and fires later. Its 30 runs were also the largest single cost of the neuron's sign-off. The nominal rows on the quiescent bench (spike count, rise, net current of at least 20 pA, supply current) stay at the five corners.

The rest_margin bench differs from the quiescent bench in two ways. It sets gmin and abstol to 1e-15, because ngspice's defaults (1 pS and 1 pA) are as large as the off-currents that make up the net current. With both left at their defaults, as in the quiescent bench, it reads exactly the quiescent bench's net current in all 31 runs at tt (the run folders of `signoff sim signoff/lif_neuron.toml rest_margin --corner tt --samples 30` at commit 23208cc, where the bench set gmin alone, run again in ngspice with that option line taken out). It also finds the switching point with a 10 mV sweep and then reads it with a 1 mV sweep over 20 mV around it, on the quiescent bench's own grid, so each run solves 142 points instead of 1201.

The figures below come from `signoff sim signoff/lif_neuron.toml rest_margin --corner tt --samples 30`, the same with `--samples 0` for the nominal run, and `signoff sim signoff/lif_neuron.toml rest_margin --corner ff --at temp=85 --samples 30`, all at commit fd1b2f1. The quiescent bench's column is `signoff sim signoff/lif_neuron.toml quiescent --corner tt --samples 30` at commit 23208cc, the old row's 30 samples run once outside CI.

| figure | rest_margin at tt | quiescent at tt | rest_margin at ff and 85 C |
|---|---|---|---|
| net current, nominal (pA) | 46.96 | 46.96 | not run |
| least net current of 30 samples (pA) | 39.75 (sample 18) | 39.69 (sample 18) | -1.99 (sample 18) |
| greatest net current of 30 samples (pA) | 49.92 | 49.78 | 12.28 |
| samples under 5 pA | 0 | 0 | 18, three of them under 0 |
| spikes in 50 ms, over the 30 samples | no transient | 0 | no transient |

Sample by sample the rest_margin bench reads -0.52% (sample 1) to +0.42% off the quiescent bench, and 0.01% off in the nominal run, a difference that comes from the lower gmin and abstol. At the fast and hot crossing 18 of the 30 samples fell under 5 pA and three netted about 2 pA down. The next section mends that crossing, which now has rows of its own.

Each run's time is taken from its deck to the last line of its log, with two runs at a time on two cores (`taskset -c 3,4`) and other work on the machine's other cores:

| bench | runs | time per run (s) | wall time of the command (s) |
|---|---|---|---|
| rest_margin, 30 samples at tt | 30 | 2.5 (1.5 to 5.6) | 40.6 |
| rest_margin, nominal at tt | 1 | 1.3 | 2.8 |
| rest_margin, 30 samples at ff and 85 C | 30 | 2.1 (1.2 to 5.9) | 33.9 |
| quiescent, nominal and 30 samples at tt | 31 | 21.8 (16.0 to 40.5) | 347.6 |

The 30 samples of the row now cost 75 s of one core, where the spike count's cost 661 s.

## Rest at the fast and hot crossing

At ff and 85 C the leak gives 58 pA, close to its 60 pA ceiling, and the devices held off on `vmem` took nearly all of it in the first extracted neuron. Its two lvt output units of 4.3 x 4 um leak 49 pA there at VGS 0 and VDS 1.2 V by the off-current tables, and the feedback nfet of 0.42 x 1 um another 10.4 pA. Held 100 mV above its switching point, the cell drove only 7.0 pA up into `vmem`, and two mismatch samples fired with no input.

### gmin

ngspice's default gmin of 1 pS sits across every junction, which is as much current as the margins at stake. Both sign-off configurations now set `gmin=1e-15` in their `[spice]` options. The rest_margin bench had set it (with abstol) in its own deck already, while the quiescent bench ran at the default. On the extracted cell of 5db23a9, before the mend:

| place | quiescent bench, default gmin (pA) | quiescent bench, gmin 1e-15 (pA) | rest_margin (pA) |
|---|---|---|---|
| tt | 46.96 | 47.06 | 46.96 |
| ss | 47.20 | 47.65 | 47.53 |
| ff | 45.99 | 45.88 | 45.82 |
| tt_cold | 47.63 | 48.23 | 48.10 |
| tt_hot | 20.13 | 19.81 | 19.81 |
| ff, 85 C | 6.99 | 6.36 | 6.36 |

The columns come from `signoff sim signoff/lif_neuron.toml quiescent rest_margin --samples 0`, and the same with `--corner ff --at temp=85`, run before and after the `[spice]` line was added. With gmin set, the tt_hot figure falls under its 20 pA row, so the cell failed at tt_hot as well as at the crossing. `tests/test_neuron.py` reruns the rest-margin DC run at tt_hot and at ff and 85 C with gmin at 1e-16 and holds the figure within 1%.

### The mend

The mirror's job fixes its W L (the matching share) and not its threshold. nfet_01v8 leaks less than nfet_01v8_lvt at the same size and matches better, with A_VT of 5.58 mV um against 8.39 mV um on the characterisation's 2 x 2 um pairs, so it needs a third of the area for the same 5.4% at tt_cold. Its gain is lower, 1.052 at 1 nA against 1.175, and its diode sits at 383 mV at tt against 211 mV (the mirror_gain and mirror_diode rows of the two sign-off runs below). The budget line of the plan holds the off-current into `vmem` (the mirror's output and the feedback nfet) to 10 pA at ff and tt_hot. We now hold it at the fast and hot crossing too, and `domlet size` makes the choice from the off-current tables (section `domlet size` below). The standard mirror at 1.6 x 4 um and the first cut's feedback nfet still read 16.0 pA there, and the feedback nfet alone leaks 10.4 pA, so the feedback path had to change as well.

The feedback nfet and the gating nfet under it carry the regenerative current during a spike, and that current sets the spike width, whose row has little room at ff and 85 C. We tried these on the schematic, each with the standard mirror of 1.6 x 4 um (`signoff sim signoff/lif_neuron.toml spike_width --schematic --samples 0`, at the five corners and at both crossings, on copies of the working tree):

| feedback and gating nfets (L in um) | narrowest spike at the five corners (ns) | at ff, 85 C (ns) | at ss, -40 C (ns) | off-current of the feedback nfet at ff, 85 C |
|---|---|---|---|---|
| lvt 1 and lvt 1 (first cut) | 156 (ss) | 137 | 192 | 10.4 pA |
| lvt 4 and lvt 1 | 134 (tt_hot) | not run | not run | 3.1 pA |
| nfet_01v8 1 and nfet_01v8 1 | 90 (ff) | 93 | 120 | 3.3 pA |
| lvt 1.5 and lvt 0.5 | 152 (ss) | 139 | 190 | 7.1 pA |

A longer feedback nfet alone narrows the spike, and so does the standard device. Shortening the gating nfet by as much as the feedback nfet is lengthened keeps their summed length, their on-resistance in series, and the spike stays where it was. A third device off at rest in series with the feedback nfet cuts its leakage only to 4.5 pA to 5.6 pA, since the node between the two rises (single operating points at ff and 85 C). The feedback nfet at 1.5 um leaves 2.9 pA for the mirror, which the standard mirror meets at 0.8 x 8 um, two units a side of the same W L: 1.95 pA by the tables, 9.02 pA in all. The mirror's row is then 51 um long, wider than the membrane and the leak beside it, and the top cell's generator moves the other parts right so that the mirror's and the membrane's `vmem` straps start together. The cell grows from 698.5 um^2 to 997.3 um^2, inside the 2000 um^2 row. `domlet size` still predicts 650 um^2 as the parts' areas and the wiring, since it does not model the bounding box.

### After the mend

The rest rows at the fast and hot crossing are rows of the sign-off now. `quiescent_net_current_fast_hot` holds the nominal cell to at least 20 pA, and `quiescent_net_current_mc_fast_hot` every one of 30 mismatch samples to at least 5 pA, both on the rest_margin bench, DC only. The fault `mirror_low_threshold` puts the lvt mirror back and must fail the first. The 50 ms count at rest over the same 30 samples ran once outside CI, with `signoff sim signoff/lif_neuron.toml quiescent --corner ff --at temp=85 --samples 30` at 844506c: no sample fired, and `vmem` climbed 821 mV to 868 mV in each. The same run on the first mend (the standard mirror at 1.6 x 4 um with the first cut's feedback path) had read no spike and 816 mV to 846 mV. With the final sizes the rest_margin bench reads 49.80 pA nominal and 40.76 pA to 54.60 pA over the 30 samples there, in the sign-off runs at 81015c7 and d4a525e, which read the same values.

Every planted fault of the mirror is caught in the sign-off run at d4a525e. The fault mirror_low_threshold leaves 9.07 pA of rest margin at ff and 85 C, and mirror_narrow_width reads 7.70% over 300 samples at tt_cold. Under the sixteenth-area mirror, 8 of the 150 rate runs find no fourth spike, so the rate mismatch row fails as a row that cannot be judged rather than on its figure, and the mirror's own row reads 16.6% to 25.4%.

The binding rows on the extracted cell at the five corners, before (the sign-off run at fd97d2f) and after (the sign-off run at d4a525e; `domlet build neuron` ran it again at 3f528ca for the committed views and wrote the same values.csv):

| row | before | after | limit |
|---|---|---|---|
| rate span (rate at 10 nA over rate at 100 pA) | 119.4 to 144.3 | 149.8 to 162.7 | at least 100 |
| energy per spike (pJ) | 3.99 to 7.66 | 3.91 to 7.60 | at most 20 |
| rate mismatch, 30 samples (%) | 4.10 to 6.49 | 4.90 to 7.18 | at most 15 |
| mirror ratio mismatch, 30 samples (%) | 3.14 to 4.71 | 3.75 to 5.56 | at most 6 |
| mirror ratio mismatch, 300 samples at tt_cold (%) | 5.38 | 5.47 | at most 6 |
| net current into `vmem` at rest (pA) | 20.13 to 47.63 | 44.69 to 48.24 | at least 20 |
| narrowest and widest spike (ns) | 178 to 249 | 175 to 243 | 137 to 274 |
| supply current at rest (nA) | 0.008 to 1.07 | 0.00005 to 0.87 | at most 100 |
| rate at 1 nA (Hz) | 918 to 1025 | 837 to 921 | 707 to 1414, stretch |
| cell area (um^2) | 698.5 | 997.3 | at most 2000 |

The span rises because the lower gain costs more of the net current over the leak at 100 pA (52.2 Hz against 63.5 Hz at tt) than at 10 nA (8234 Hz against 8859 Hz). The rate at 1 nA falls by the mirror's lower gain, since the membrane keeps its eight units, and stays inside the stretch window. The mirror's mismatch rises by the estimate's margin and stays under its 6% share.

## `domlet size`

`domlet size neuron --use sensor-hub` reads the use profile `designs/lif_neuron/uses/sensor-hub.toml` (supply, corners, input range, rate at 1 nA, the budgets of the plan and a few choices such as the starving current and the leak's reference), the characterisation summaries and tables under `data/char/`, and works through six steps. Each prints the budget it sizes for, what it reads and what it chooses. Where the tables lack a figure, it runs a short ngspice deck at each corner of the profile, one thread a run, in `build/size/<profile>/`. The leak and off-current decks set gmin to 1e-15, since they read picoamperes. Before they did, the standard reset read 1.22 pA at ff and 85 C, nearly all of it the default gmin's current, and reads 0.0196 pA now.

| step | reads | rule | sensor-hub gives |
|---|---|---|---|
| mirror | A_VT of the summary's match section, n at tt, gm/gds at gm/ID 25, of nfet_01v8_lvt and then nfet_01v8 | L where the longest table's gm/gds, scaled with L, reaches 200, to the nearest 0.5 um, then the table's longer lengths at the same W L; W L for 90% of the 6% share at the coldest corner; at most the mirror's 150 um^2 as drawn | 2 units of nfet_01v8 0.8 x 8 um a side (A_VT 5.58 mV um), 5.39% at tt_cold |
| off-current into `vmem` | off-current tables at VGS 0 and VDS 1.2 V of the mirror's output (2 units) and the feedback nfet (0.42 um wide), straight in W between the widths 0.42, 1 and 5 um | the first mirror above, lvt before standard and shorter before longer, with the feedback nfet from 1 um up, whose sum stays within 10 pA at every corner and at ff and 85 C; the gating nfet under the feedback nfet is shortened by as much as that is lengthened, so the two keep 2 um in series | 12 pairs tried; nfet_01v8 0.8 x 8 um with a feedback nfet of 1.5 um and a gating nfet of 0.5 um, 9.02 pA at ff and 85 C |
| spike generator | DC sweep of the first inverter at its 5 nA starving current, every corner | input pair at the minimum width and the shortest pfet length allowed held off across the supply | 0.42 x 1 um, switching point 286 mV to 406 mV |
| membrane | mirror's output at 1 nA with `vmem` at mid-swing (a run a corner); the C(V) table of nfet_01v8_lvt at L 2 um | units of 5 x 4.6 um for the rate at 1 nA, in whole rows of four | 8 units |
| leak | the stack's own off-current at the fast and hot crossing, then the stack's current at every corner and that crossing (runs) | from the shortest stack of 0.42 x 8 um whose off-current is at most half the reference, the first held to the 30 pA to 60 pA window | 6 units, 47.9 pA to 57.9 pA at 48 pA |
| reset and refractory | off-current table of pfet_01v8_lvt at W 0.42 um, then a run of each candidate at every corner and at ff and 85 C | the first lvt length, else the standard reset, under 20 pA everywhere | pfet_01v8 0.42 x 1.2 um with a 2 x 2 um pfet capacitor |

The logic devices (buffer, driver, the refractory set device and capacitor, the current sources) keep the structure of the sections above. The command's sizes differ from the hand sizes in the mirror, first at 4.3 um where the notes took 4.2 um and now on nfet_01v8 at 0.8 x 8 um, and in the feedback and gating nfets (1.5 um and 0.5 um long), for the reasons in section Rest at the fast and hot crossing. The cells are built from the generated file, and the fault patches of the mirror follow it.

The command also writes `designs/lif_neuron/sizing.json`, with the predicted switching point, charge per spike, mirror gain, rate at each transfer level, span, rate mismatch, energy per spike and quiescent current at every corner, and the area. The rates take the dead time as its 10 us budget, the mismatch is the mirror's alone, and the energy is Q VDD plus the starving current over the time the ramp spends between the input pfet's threshold and the switching point. Against the schematic runs at commit 774b9ef at tt (`signoff sim signoff/lif_neuron.toml BENCH --schematic`), and the membrane's charge from the sign-off run at the same commit:

| figure | predicted (sizing.json) | simulated | ratio |
|---|---|---|---|
| switching point (mV) | 341 | 341, quiescent and switching_point benches | 1.00 |
| charge per spike (pC) | 1.056 | 1.111, membrane bench on the extracted membrane from 0.34 V | 0.95 |
| rate at 100 pA (Hz) | 62.6 | 64.7, transfer bench | 0.97 |
| rate at 1 nA (Hz) | 1025 | 983, rate bench | 1.04 |
| rate at 10 nA (Hz) | 9720 | 9157, transfer bench | 1.06 |
| span | 155.2 | 141.6 | 1.10 |
| rate mismatch at 1 nA | 4.4% (the mirror alone) | 4.2% over 30 samples | 1.06 |
| energy per spike at 1 kHz (pJ) | 3.79 | 5.49 | 0.69 |
| quiescent current (nA) | 0.017 | 0.036 | 0.47 |
| area (um^2) | 698.4, the five parts and the top cell's wiring as drawn | 698.5, the top cell (sign-off run at c7d7f94) | 1.00 |

The energy is 31% low: the crossing current does not stop at the switching point but goes on while the feedback and the reset act, and the buffers draw their own. The quiescent current is the off-current sum of the tables, 17 pA at tt. The sign-off keeps ngspice's default gmin, which adds about 9 pA of its 36 pA (the quiescent bench run alone with gmin at 1e-15 S reads 27 pA), and the junctions and devices that the sum leaves out make up the rest. `tests/test_size.py` holds the rate at 1 nA and the charge per spike to 30% of a run of the rate bench and of a ramp of the membrane from the predicted switching point, and the switching point to 1% of the quiescent bench's sweep. After the sign-off, `make check-signed` (in CI too) holds the same two figures to 30% of the sign-off's own `spec/values.csv`.

A profile that cannot be met stops with the budget and its figure, and leaves both files as they were; a second profile, `wearable.toml` (500 Hz at 1 nA, 50 pA to 20 nA), is sized into `designs/lif_neuron/sized/wearable/` and never touches the cells' files. It needs 16 membrane units for the halved rate, with the same mirror, leak and reset.
