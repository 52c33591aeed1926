# First-cut sizing of the neuron's core cells

The input mirror, the membrane capacitor and the leak are sized here by hand, from the kit's constants and a few single-device ngspice runs. The sizes live in `designs/lif_neuron/sizes.toml`, which the schematics and the layout generators read. `domlet size` will take over this calculation once the characterisation tables exist.

| cell | device | unit W x L (um) | units | why |
|---|---|---|---|---|
| lif_mirror | nfet_01v8_lvt | 4.2 x 4 | 2 a side, ABBA, one dummy at each end | 6% current mismatch at 1 nA at every corner |
| lif_membrane | nfet_01v8_lvt | 5 x 4.6 | 12, in 4 columns | 1.2 pC between 0.6 V and 1.2 V |
| lif_leak | pfet_01v8_lvt | 0.42 x 8 | 6, in series | 30 pA to 60 pA at every corner |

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

The real switching point is set by the starved first inverter and moves with the corner (about 0.28 V to 0.41 V for a starved pull-up). The membrane will be resized by `domlet size` over that range once the spike generator is drawn. For now the charge between 0.6 V and 1.2 V is held between 1.0 pC and 1.4 pC by a row of our own.

## Leak

The leak is a long pfet_01v8_lvt from vdd to vmem, biased by vlk. A bias generator makes vlk from a diode-connected copy of the leak fed by a reference current, so the leak is a 1:1 mirror copy that tracks the corner. The reference is 40 pA.

The first cut was a single 1 x 8 um device. It gave 40 pA to 51 pA over the five corners, but at the fast and hot crossing (ff at 85 C) it carried 159 pA. There the device leaks 136 pA at VGS = 0, more than the 40 pA reference, so the bias diode sits at a VSG of 8 mV with the same 8 mV across it, far out of saturation, and the copy in saturation carries four times the reference. The diode must carry its reference well above its own off-current at every corner, so the stack is made weak. Six devices of 0.42 x 8 um in series act as one device of W/L = 1/114, about a fourteenth of the first cut. The leak then tracks within 39.6 pA to 41.1 pA over the five corners and reads 51 pA at ff and 85 C. A stack of three gave 64 pA there. L = 8 um a device also keeps the drain-induced gain small, so the leak changes by only 0.5 pA between vmem at 0.9 V and at 0.6 V.

## Schematic figures

These come from `signoff sim signoff/lif_neuron.toml BENCH --schematic --corner CORNER` for each bench and corner, run on the schematics at the sizes in the table above (the mirror at 4.2 um units), at commit 0017b10. The mirror ratio spread is over 30 mismatch samples at tt (`signoff sim signoff/lif_neuron.toml mirror_ratio --schematic --corner tt`). The figures on the extracted cells are in the sign-off report.

| figure | tt | ss | ff | tt_cold | tt_hot |
|---|---|---|---|---|---|
| mirror noise, 1 Hz to 10 kHz (% of 1 nA) | 0.364 | 0.365 | 0.363 | 0.352 | 0.368 |
| membrane charge, 0.6 V to 1.2 V (pC) | 1.221 | 1.215 | 1.226 | 1.231 | 1.213 |
| leak at vmem 0.9 V (pA) | 40.1 | 39.9 | 40.3 | 39.8 | 40.7 |
| leak at vmem 0.6 V (pA) | 40.5 | 40.3 | 40.7 | 40.3 | 41.1 |

The mirror ratio's sigma/mean over 30 samples at tt is 3.8% on the schematic, against the 4.0% estimate above. On the extracted mirror the 30 samples of the sign-off read 3.8% at tt, ss and ff, 3.2% at tt_hot and 4.8% at tt_cold (`signoff sim signoff/lif_neuron.toml mirror_ratio --corner CORNER --samples 30`). The leak at the two crossings, from `signoff sim signoff/lif_neuron.toml leak --schematic --corner ff --at temp=85` and the same at ss and -40 C, is 50.8 pA and 39.6 pA at vmem 0.9 V.

## Crossings

Each bench was run once on the extracted cells at the two crossings that the corner ranges allow, slow and cold (ss at -40 C) and fast and hot (ff at 85 C), with `signoff sim signoff/lif_neuron.toml BENCH --corner ss --at temp=-40` and the same at ff and `temp=85`, after the mirror was widened. All rows are met there. The leak's two crossings are rows of the sign-off (leak_slow_cold and leak_fast_hot), since the first-cut leak missed at ff and 85 C; the others stay as this record.

| figure | ss, -40 C | ff, 85 C |
|---|---|---|
| mirror noise, 1 Hz to 10 kHz (% of 1 nA) | 0.353 | 0.367 |
| mirror ratio sigma/mean, 30 samples (%) | 4.76 | 3.16 |
| mirror ratio sigma/mean, 300 samples (%) | 5.43 | 3.64 |
| membrane charge, 0.6 V to 1.2 V (pC) | 1.236 | 1.227 |
| leak at vmem 0.9 V (pA), from the sign-off rows | 39.6 | 51.0 |
