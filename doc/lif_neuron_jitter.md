# Interspike-interval jitter

At 1 nA the neuron fires at about 875 Hz, and the noise of its devices moves each interval a little. The specification's stretch row `isi_jitter` holds sigma/mean of the intervals to at most 1%. The jitter bench measures it on the extracted neuron at the five corners, and the figure comes out about ten times under the limit.

| corner | isi_cv_pct (%) | mean rate (Hz) | intervals |
|---|---|---|---|
| tt | 0.0885 | 874.7 | 110 |
| ss | 0.0917 | 902.0 | 114 |
| ff | 0.0847 | 848.6 | 107 |
| tt_cold | 0.1087 | 928.1 | 117 |
| tt_hot | 0.0862 | 836.4 | 105 |

These are from the sign-off runs of `domlet build neuron` at c5adade and 092df86, which gave the same figures, and the datasheet carries them.

![Intervals of the five corners](lif_neuron_jitter.png)

Each interval less its corner's mean, from the sign-off run of 092df86 (`python -m domlet.jitter --plot build/signoff/lif_neuron/spec/jitter`). signoff runs every corner with seed 1, so the five corners draw the same samples at their own levels and their traces move together.

## The bench

`benches/jitter.sp` is the rate bench's circuit run for 130 ms, with a noise current source across each device whose noise reaches `vmem`:

| source | across | device | current at tt |
|---|---|---|---|
| `noise_mirror_input` | `iin` to ground | the mirror's diode, nfet_01v8 0.8 x 8 um, two units in parallel | 1 nA |
| `noise_mirror_output` | `vmem` to ground | the mirror's output, as the diode | 1.052 nA |
| `noise_leak` | `vdd` to `vmem` | the leak, pfet_01v8_lvt 0.42 x 8 um, six units in series | 48.0 pA |
| `noise_inverter` | `xspike.a` to ground | the first inverter's nfet, nfet_01v8_lvt 0.42 x 1 um | 5 nA |

The currents at each corner are in `designs/lif_neuron/noise_sources.toml`. The mirror's output is 1 nA times the `mirror_gain` row and the leak is the `leak_mid_swing` row of the sign-off run at d4a525e, and a test holds the table to those rows. The first inverter's nfet carries the 5 nA starving current at its switching point, which is where its noise moves the spike's timing. `make sources` runs `domlet noise --sources` on the table and writes `benches/jitter_sources.lib`, one section a corner. How each source is shaped is in "Single-device noise", section Sources for transient runs.

The bench takes the spike's rising edges at half the supply and drops the first two intervals, since the first starts from rest and the flicker sections start from zero. It prints sigma/mean of the rest (`isi_cv_pct`, sample sigma), their mean rate (`rate_hz`, also a stretch row of our own) and their count, which must be at least 100. At tt_hot, the slowest corner, 130 ms give 105.

The noise levels differ by corner, and signoff's decks take no `.lib` section of their own. The bench is therefore a command of signoff's, `python -m domlet.jitter`, which reads the corner's process and temperature, writes the run's deck from signoff's header, the extracted netlist, the corner's section of the sources and `benches/jitter.sp`, and runs it. An extracted top cell has flat inner nets, so the runner writes the inverter's node as `xdut.xspike_a` there, as signoff does for its own decks. The same command with `--netlist` runs outside signoff, which the tests do on the schematic.

## Why trrandom

ngspice's `trnoise` does not repeat here under a fixed seed. The deck `tests/cases/jitter/trnoise_repeat.sp` (white noise into 1 kOhm, `.options seed=7`) printed 8.57e-7 V rms and then 8.72e-7 V, and `set rndseed` does not change that. Its twin with `trrandom` (`trrandom_repeat.sp`) prints 1.029066e-6 V every time, and `tests/test_sources.py` runs both twice. The bench's sources are therefore held `trrandom` samples. A figure repeats bit for bit for a given deck and netlist. `signoff sim signoff/lif_neuron.toml jitter` at 974d18e, run twice, wrote the same waveforms to the last digit, and read 0.0874%, 0.0902%, 0.0869%, 0.1059% and 0.0841% at the five corners. The deck then gained the half-supply source of the runner's last-spike check, which moves the time steps but not the draws: the intervals at tt of the two decks correlate at 0.985 and differ by 0.015% rms, so each run's intervals carry about 0.011% of numerical scatter, and the figures moved by -2.6% to +2.7%.

ngspice draws a new `trrandom` sample only on a time point that falls on the sample time, and a voltage `trrandom` source beside a current one of the same sample time stops the current one after its first sample (`trrandom_mixed.sp`: 2 changes of the current source in 5 ms against 501 of the voltage source). Every held source in the library is therefore a current source. The library also holds `noise_sample_check`, a lone held source that the bench writes out, and the runner fails the run unless at least 99% of its samples changed.

We ran the bench five more times outside CI with `trnoise` in place of every `trrandom`, at the same levels and sample time (`domlet noise --sources ... --generator trnoise`, then `python -m domlet.jitter --netlist` on the extracted cell at tt, at 974d18e). The five runs read 0.0928%, 0.0882%, 0.0889%, 0.0928% and 0.0916%. The `trrandom` sources in the same runner read 0.0950%. A spread of this size is what 110 intervals give: the sample sigma of n intervals scatters by about 1/sqrt(2(n-1)), 7%.

## Checks

Each shaped source alone. `tests/test_sources.py` runs the four sources of the tt section for 13 s, drops the first second and compares a Welch density (Hann segments of 1 s) with the density of `domlet noise` at the same currents. The bands are 5 Hz to 20 Hz and 700 Hz to 1.4 kHz, where 12 s of data scatter by about 7% and 1%, and the limit is 20%. At 974d18e the ratios read:

| source | 5 Hz to 20 Hz | 700 Hz to 1.4 kHz |
|---|---|---|
| mirror_input | 0.891 | 0.995 |
| mirror_output | 1.056 | 0.998 |
| leak | 1.100 | 1.006 |
| inverter | 1.011 | 1.007 |

The figure by hand, with flicker off. An ideal integrator with net current I, firing at f, with white current noise S_I into its node, has sigma_T/T = sqrt(S_I f / 2) / I. S_I sums the white sources that drive `vmem`: the mirror's output and the leak directly, and the mirror's input through the mirror's gain squared. At tt that is 5.31e-28 + 1.052^2 x 5.06e-28 + 0.09e-28 = 1.10e-27 A^2/Hz, 3.43 times 2q x 1 nA. The present nfet_01v8 mirror has a gain of 1.05 and a white level of 1.58 times 2qI a device, where the plan's 5 times was worked out for the first lvt mirror (a gain of 1.2 and 1.9 times 2qI). With 1.004 nA of net current the hand figure is 0.0698% at 893 Hz. The bench with `flicker=0` read 0.0785% on the schematic at tt (`tests/test_jitter.py`, within 30%) and 0.0783% on the extracted cell at 875 Hz, against 0.0691% by hand there (`python -m domlet.jitter --white-only` with the sources of 99b4509, on the schematic and on the extracted cell of a1d9fc2). One shot-noise source of 2q x 1 nA, as the plan first had it, gives 0.038% and misses by a factor of 2 (finding 29).

The inverter's source sits on the starved node `a`, not on `vmem`, and the hand figure leaves it out. In a first version of the bench, with sources held every 10 us, the white-only run read 0.0723% with it and 0.0722% without it.

Flicker noise lifts the figure from 0.078% to 0.095% at tt with the same draws (the same two runs on the extracted cell, with and without `--white-only`).

## Accuracy of the run

Without sources the intervals still spread a little, because the time steps fall differently in each interval. At tt on the extracted cell of a1d9fc2 (the rate bench's deck run for 130 ms) the spread read 0.024% with ngspice's default trtol of 7 and 0.005% with trtol=1, which the bench sets. The time was the same, and the mean interval moved by 0.02%. Halving the step to 1 us gave 0.014% at 1.6 times the time, and reltol=1e-4 gave 0.013%. With the sources in, each held sample's breakpoint restarts the integration, and the intervals carry about 0.011% (section Why trrandom), which adds under 1% to a figure of 0.09% in quadrature.

The same error reached the rate and transfer benches, which had the default trtol. At tt_cold their intervals read 1084 us to 1105 us where trtol=1 gives 1077.5 us and a 0.5 us step 1076.0 us, so the rate at 1 nA read 918.2 Hz (rate bench) and 920.9 Hz (transfer bench) in the sign-off run at d4a525e, against 928.0 Hz from the jitter bench. Both benches now set trtol=1 as well, and `signoff sim signoff/lif_neuron.toml rate transfer --samples 0` reads 928.1 Hz and 928.2 Hz there. The transfer levels at tt_cold moved by 0.2% to 1.3%, and every other figure of the two benches by 0.3% or less. At the slow and cold crossing the error was larger: `make crossings` read the rate at ss and -40 C as 923.1 Hz at 7c0da07 and 957.1 Hz at 8a7d42c. A check after the sign-off (`tests/after_signoff/test_jitter_values.py`) holds the jitter bench's mean rate within 0.5% of the transfer bench's at 1 nA at every corner, which the old benches missed at tt_cold.

A run takes about 110 s a corner on the extracted cell and 30 s on the schematic, single-threaded, against 76 s for the same 130 ms without sources. The held samples put a breakpoint every 20 us.

## What the sources leave out

- `domlet noise` holds the drain at 0.6 V, and the mirror's diode sits at 0.38 V at tt. Both are well into saturation at these currents, where the drain-current noise hardly depends on VDS.
- The leak's six series units are taken as one device six times as long: the white level of one unit and a sixth of its flicker. The leak is under 1% of the white noise at `vmem`.
- The bias lines `vlk`, `vrf` and `vsp` come from ideal references, and the reset and refractory devices carry no source. Between spikes the reset is off, and the membrane's reset level sets the start of each ramp to within sqrt(kT/C), about 56 uV on 1.3 pF, or 0.007% of the swing.
