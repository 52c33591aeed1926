# Synapse notes

The synapse is a differential-pair integrator that turns the neuron's spikes into an output current with a first-order decay, and sources that current into the next neuron's `iin`. Each pulse on `pre` switches a tail current I_w through the weight device into the common source `s` of an nfet pair. The threshold device (gate `vthr`) takes most of it from `vdd`, and the input device (gate `vsyn`) takes the rest from the capacitor node `vsyn`, pulling it down. The output pfet (gate `vsyn`) then sources a current that grows as `vsyn` falls, and between pulses the time-constant device (gate `vtau`) recharges `vsyn` towards `vdd` with a constant current I_tau, so the output decays exponentially.

In the subthreshold picture the input device's share of the tail is I_w I_g / (I_g + I), where I is the output current and I_g the output current at `vsyn` = `vthr`. For I well above I_g each pulse of width dt adds kappa I_w I_g dt / (C UT) to the output, the output decays with tau = C UT / (kappa I_tau), and the mean output at a rate f is I_w I_g dt f / I_tau. The mean is set by a ratio of bias currents, so it follows the pulse width and the rate, and ideally neither the corner nor C. Seen from `vsyn`, each period the pulse must take out the charge I_tau / f that the time-constant device put in, so the level where `vsyn` settles is the one at which the pair hands the input device that charge in one pulse.

## Circuit

The sizes are those of `designs/dpi_synapse/sizes.toml`, which `domlet size synapse --use sensor-hub` writes (section Sizing below).

| device | kit device | W x L (um) | role |
|---|---|---|---|
| MTHR | nfet_01v8_lvt | 100 x 0.25 | threshold side of the pair, `vdd` to `s` |
| MIN | nfet_01v8_lvt | 16.85 x 0.5 | input side of the pair, `vsyn` (through the gate) to `s` |
| MGN, MGP | nfet_01v8, pfet_01v8 | 0.84 x 0.15, 4.2 x 0.5, two fingers each | transmission gate between the input device and `vsyn`, closed only during a pulse |
| MIVN, MIVP | nfet_01v8, pfet_01v8 | 0.42 x 0.15 | inverter for the gate's pfet |
| MW | nfet_01v8_lvt | 160 x 1 | weight device, gate `vw` |
| MSW1 to MSW3 | nfet_01v8 | 16.8 x 0.15, three in series | pulse switches under the weight device |
| MK1 to MK4 | nfet_01v8_lvt | 0.42 x 20, four in series | trickle from `s`, gate `vw` |
| MTAU | pfet_01v8_hvt | 1.7 x 4, two fingers | time-constant device, gate `vtau` |
| MCAP | nfet_01v8_lvt | 10.25 x 10.25 | gate capacitor from `vsyn` to `vss` |
| MCAPP | pfet_01v8_lvt | 5.5 x 5.5 | gate capacitor from `vsyn` to `vdd` |
| MDEC | nfet_01v8_lvt | 10 x 10 | gate capacitor from `vthr` to `vss` |
| MOUT | pfet_01v8 | 62 x 0.5, two fingers | output device |

The benches make the bias pins from diode copies of the devices they bias, written by `python3 benches/synapse_bias.py --write benches/syn_*.sp` from the same sizes file: `vw` from 80 uA into a copy of MW, `vthr` from 72 pA out of ten copies of MOUT (7.2 pA each), and `vtau` from 40 pA out of ten copies of MTAU (4 pA in MTAU). A copy carries its device's finger count, because the kit bins its cards by the width of one finger. The output drives two diode-connected nfet_01v8_lvt of 4.3 x 4 um, the neuron's first input diode (see Crossings below for the present one).

Several parts of the circuit are there for reasons that are easy to miss:

- The transmission gate opens the input device's path to `vsyn` between pulses. Without it the wide threshold device's leakage lifts `s` above `vsyn` at 85 C, and the input device then charges `vsyn` in reverse.
- The trickle (3.1 nA to 4.6 nA, most of the quiescent current) keeps `s` near its level between pulses, so less charge is drawn from `vsyn` when the next pulse starts.
- The three series switches and the standard-threshold output keep the idle output under a picoampere at 85 C.
- The capacitor is split between an nfet gate to `vss` and a pfet gate to `vdd`. Over `vsyn`'s swing of 0.60 V to 0.83 V the nfet's gate is in moderate inversion and its capacitance rises with `vsyn`, while the pfet's falls, and in the ratio 0.29 of the areas the sum is flat within 0.3% at tt on the C(V) tables. A pfet gate alone near its threshold gave a steep C(V) and with it a poor linearity.
- MDEC holds `vthr` during a pulse. Without it MTHR's gate-source capacitance pulled the high-impedance `vthr` down by about 50 mV in each pulse, which spread the means over the corners.
- Every device carries the drain and source areas and perimeters that the layout templates draw, and `vsyn` lies on the inner diffusion strip of each two-finger device (MGN, MGP, MTAU), so the schematic's figures carry the junction leakage on `vsyn`. MOUT has two fingers for the same reason on `out`.

The benches set gmin to 1e-15. At the default 1e-12 the solver's conductance leaks about a picoampere out of `vsyn`, a quarter of I_tau. The response benches write every pulse out in a PWL source, because a PULSE source, and a PWL that repeats, lost whole pulses under a bounded step, and each bench counts the pulses in each averaging window and fails a window with a pulse missing. Since every pulse edge is a breakpoint, the response benches bound their step at 50 us between pulses. Against 20 us this moved no mean or linearity figure by more than 0.48% and halved the run time (39 s against 77 s for the four runs at tt and tt_hot on one core each), in `signoff sim signoff/dpi_synapse.toml syn_response syn_response_wide --schematic --corner tt,tt_hot --samples 0` on scratch copies of 5614ccd with each step bound.

## Sizing

`domlet size synapse --use sensor-hub` reads the characterisation and matching data and the profile `designs/dpi_synapse/uses/sensor-hub.toml`, which holds the rows of the specification as budgets and the design's choices. The structure that the design study settled (the threshold device, the trickle, the gate, the weight device, its switches and MDEC) is kept as it is. The steps, with what each printed at 7c331dc:

| step | budget | reads | chooses |
|---|---|---|---|
| mismatch | output mismatch 0.15 at tt_cold, an equal share of 8.66% for each of the output, the time-constant device and the pair | A_VT of each device's match section, n of its char table | MOUT 15.5 um, MTAU 1.7 um, MIN 16.85 um, for an estimate of 14.98% at tt_cold |
| leakage on `vsyn` | junction leakage at most 20% of I_tau at 85 C, sized for 15% | an operating point at tt_hot and at ff and 85 C of each device with a diffusion on `vsyn`, at three levels of `vsyn` | 0.525 pA summed (MGN 0.201 pA out of `vsyn`, MGP 0.156 pA and MTAU 0.168 pA into it), I_tau of 4 pA |
| capacitor | decay time 7.5 ms at tt, C = tau kappa I_tau / UT = 915 fF | C(V) tables of both capacitor devices over `vsyn`'s swing, the gates of MOUT and MIN, kappa 0.789 of pfet_01v8 | the area ratio of flattest C(V), 921 fF with the gates |
| threshold | the 100 Hz means of both widths centred in 0.5 nA to 2 nA in log, at every corner and both crossings | runs of the response benches | 72 pA over ten diodes |
| output | the same window at the crossings | the threshold step's runs at each width | MOUT doubled from 15.5 um until the means fit, 62 um |

The mismatch estimate adds each device's threshold shift over n UT of the device that carries it, so it leaves out the charge that the pulses couple onto `vsyn`, which no threshold moves. It bounds the Monte Carlo from above: 14.98% against 9.23% at tt_cold in the sign-off. The leakage step sums the magnitudes, although the p+ drains leak into `vsyn` in the sense of I_tau and only the n+ drain works against it. At rest the drop across MTAU gives the net leakage: 1.52 mV at tt_hot is UT ln(I_tau / (I_tau - I_leak)) for 4.8% of I_tau.

The output step answers the slow and cold crossing. `vthr` is a pfet's VSG under `vdd`, which grows by about 0.2 V from 27 C to -40 C, and during a pulse the pair's common source follows `vthr` down. At ss and -40 C with MOUT at 15.5 um, `s` fell to 14 mV by the end of a pulse, the weight device and its switches left saturation, and the 137 ns mean read 0.284 nA against 0.5 nA (0.317 nA on the first cut at bc71042). A wider output carries the same current at a smaller VSG and lifts `vthr` and `vsyn` together: at 31 um the same mean read 0.386 nA, at 62 um 0.552 nA. Before that, these did not mend it, each run with `signoff sim` on the response benches at ss and -40 C and at tt and tt_hot, on a scratch copy of 5614ccd (15.5 um output) with one size or current changed: wider switches (33.6 um: 0.309 nA), two or one switch in place of three (0.298 nA, 0.314 nA), a shorter weight device (L 0.5 um: 0.289 nA), a threshold device of 200 or 400 um (0.239 nA, 0.315 nA at a higher reference), a threshold device of L 0.15 um (0.33 nA, with a 1:10 spread of the means between ff and ss at 27 C), a weight current of 60 uA or 40 uA, and low-threshold devices in the transmission gate (0.303 nA).

The weight current of 80 uA is a choice of the profile. At 60 uA the 10 Hz mean ran 11% low at tt_hot on an earlier size (a scratch variant run with `signoff sim` at the five corners before 5614ccd), because each pulse spends part of its charge pulling `s` back down before the input device conducts; at 90 uA the trickle, biased from `vw`, drew 5.03 nA at ff, over the 5 nA row (the sizing's own run, which stopped on that budget). The decay time of 7.5 ms at tt is also a choice: a shorter one leaves less of each pulse in the output when the next arrives at 100 Hz.

The sizing's runs read the bench files, with its own netlist written from the schematic template and the sizes it is trying, and they run with the sign-off's `.spiceinit` settings. Without `set ngbehavior=hsa` ngspice reads a device of two fingers differently (in a one-device operating point at tt, an hvt pfet of W 1 um in two fingers carried 89.7 pA against 83.4 pA under hsa). domlet's other decks draw one finger, where both read the same (checked on an nfet_01v8_lvt, a pfet_01v8 and a pfet_01v8_hvt).

## Figures on the schematic

These come from `signoff run signoff/dpi_synapse.toml` at 7c331dc, on the schematic, with 30 mismatch samples at each of the five corners. The layout does not exist yet, so every row is pending for its layout item, and `signoff/pending` repeats each figure.

| row | limit | worst (where) | other end (where) |
|---|---|---|---|
| quiescent current | at most 5 nA | 4.58 nA (ff) | 3.12 nA (ss) |
| decay time constant | 5 ms to 20 ms | 6.17 ms (tt_cold) | 9.42 ms (tt_hot) |
| mean output at 100 Hz, 137 ns | 0.5 nA to 2 nA | 0.537 nA (tt_hot) | 0.889 nA (tt_cold) |
| output mismatch, 137 ns | at most 0.15 | 0.0923 (tt_cold) | 0.0644 (tt_hot) |
| idle output | at most 2 pA | 0.299 pA (tt_hot) | 0.0192 pA (tt_cold) |
| mean output at 100 Hz, 274 ns | 0.5 nA to 2 nA | 1.87 nA (tt_cold) | 1.21 nA (tt_hot) |
| output mismatch, 274 ns | at most 0.15 | 0.0879 (tt_cold) | 0.0635 (tt_hot) |
| `vsyn` under `vdd` at rest | at most 10 mV | 1.52 mV (tt_hot) | |

The linearity rows fail on the schematic once ngspice's relative tolerance is 1e-4 or tighter. The 10 Hz mean then falls more than 10% under a tenth of the 100 Hz mean at every corner, at both crossings and at both widths, and well under it with 137 ns pulses. At the default tolerance, which the benches use, the means at 10 Hz to 50 Hz are not converged, because the output's long decay between slow pulses carries the error of every time step, while the 100 Hz mean barely moves. The linearity figures of the default tolerance, at the corners, at the crossings and in the sizing, which runs the same benches, are withdrawn. The means at 10, 20 and 50 Hz are stretch rows of their own (`mean_10hz` to `mean_50hz_wide`), printed at every corner for the synapse's later Verilog-A fit, and they carry the same error.

The output mismatch rows at both widths, which the first cut missed, are met at every corner.

## Crossings

The synapse has no supply range to cross, since the specification holds `vdd` at 1.2 V, and no resistor or MIM capacitor. Its process and temperature ranges cross at ss and -40 C and at ff and 85 C, and each row is also a row of its own there (`*_slow_cold`, `*_fast_hot`), in the same run at 7c331dc:

| figure | limit | ss, -40 C | ff, 85 C |
|---|---|---|---|
| decay time constant | 5 ms to 20 ms | 5.91 ms | 9.62 ms |
| mean output at 100 Hz, 137 ns | 0.5 nA to 2 nA | 0.552 nA | 0.579 nA |
| mean output at 100 Hz, 274 ns | 0.5 nA to 2 nA | 1.21 nA | 1.23 nA |
| quiescent current | at most 5 nA | 3.26 nA | 4.63 nA |
| idle output | at most 2 pA | 0.016 pA | 0.336 pA |
| `vsyn` under `vdd` at rest | at most 10 mV | | 1.56 mV |

The margins at the crossings are small: 10% on the slow and cold mean and 7% on the fast and hot quiescent current.

`make crossings` ran the quiescent, decay and both response benches again at both crossings at 7c0da07, on the final sizes, with `signoff sim signoff/dpi_synapse.toml BENCH --samples 0 --corner ss --at temp=-40` and the same at ff and `temp=85`, and read every figure of the table above to its last printed digit. At ss and -40 C `vsyn` sits 6.6 uV under `vdd` at rest.

The benches still load the output with the neuron's first input diode. The neuron's mirror has since moved to nfet_01v8, two 0.8 x 8 um units a side ("First-cut sizing of the neuron", section Rest at the fast and hot crossing), whose diode sits at 383 mV at 1 nA and tt where the first one sat at 211 mV. The synapse is resized for the new diode with its layout.

## Checks by hand

`tests/after_signoff/test_synapse_values.py` reads the sign-off's `values.csv`. The decay time at tt (8.07 ms) lies within 25% of C UT / (kappa I_tau), with C from the C(V) tables at `vsyn` = 0.65 V and the gates of MOUT and MIN, kappa of pfet_01v8 and I_tau of 4 pA. At each corner the 100 Hz mean lies within 20% of the charge per pulse over the period, the stretch row `pulse_jump` (the last pulse's jump in the output's slow part, from the fitted decay line) times the decay time over 10 ms: 0.741 nA against 0.737 nA at tt, and within 2.3% at every corner. The same file holds the sizing's predictions to the sign-off within 30%: its hand decay times read 4% to 7% under the benches, and its 100 Hz means are the response bench's own on its netlist, which agree to the printed digits.

## The synapse driving the neuron

`benches/syn_neuron.sp` feeds 100 Hz of 137 ns pulses through the synapse into the neuron's schematic at tt, and then runs the same neuron on a steady current equal to the synapse's mean output. It is no row of the sign-off and is run by hand. At f07c442 (`signoff sim signoff/dpi_synapse.toml syn_neuron --schematic --corner tt --samples 0`, 3 min 55 s) the synapse delivered 0.737 nA on average and the neuron fired at 715 Hz, as it did on a steady 0.737 nA, so the ripple of the synapse's output at 100 Hz costs the neuron no rate that the window resolves (one spike in 143 is 0.7%). The first-cut sizes gave the same ratio of 1.00 at 0.703 nA and 685 Hz (at 642d6f1).

## How the sizes were found

The first cut came from a schematic design study in decks outside the repository. It fixed the structure above: a pfet copy of the output as the `vthr` reference, the transmission gate, the trickle and the three series switches. Its sizes missed linearity and output mismatch (0.168 to 0.224) on the schematic, with I_tau at 0.14 pA, below one diffusion's leakage at 85 C. A probe at bc71042 then found a point that met the decay, mean, mismatch, quiescent and idle rows at the five corners by raising I_tau tenfold with the capacitor, shortening and widening the threshold device, raising the weight current and widening the gate's pfet.

From there the variants that led to the present sizes were each run at the five corners with `signoff sim` on scratch copies. With the diffusion areas in the netlist, I_tau rose to 3 pA and then 4 pA for the leakage budget. An nfet capacitor with a pfet beside it replaced the pfet capacitor, and MDEC steadied `vthr`. Longer output devices (L 1 um and 2 um) collapsed the mean at tt_cold to 0.08 nA to 0.30 nA. Sizing the output, the time-constant device and the pair for equal shares of the mismatch budget made the input device wider, which ran the 10 Hz mean low at tt_hot until the weight current rose to 80 uA.
