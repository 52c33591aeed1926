# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds every schematic netlist (the synapse's too), the layouts and LEF of the five parts and the top cell, and the neuron's symbol from source (`make cells`), checks the spike generator's guard rings (`make check-guard`), runs the tests (`make test`), signs the neuron off with `signoff run signoff/lif_neuron.toml` and the synapse, on its schematic, with `signoff run signoff/dpi_synapse.toml`, runs `make check-signed`, and runs the committed Verilog-A view against the rates that the neuron's sign-off has just extracted (`make check-va`). The figures below were measured at commit e1e38c0, with two runs started together on one 8-core machine, each in a clean clone with an empty HOME and a copy of the shared folder beside it, one under `taskset -c 0,1` and one under `taskset -c 2-7`.

| what | command | wall time |
|---|---|---|
| one whole CI run on two cores | `git clone . ../ci/main && cd ../ci/main && taskset -c 0,1 bash -c 'HOME=$(mktemp -d) bash .ci/run'` | 2640 s, of which 2610 s after the venv install (tests 264 s, neuron spec 945 s, neuron faults 800 s, synapse spec 567 s) |
| the same CI run on six cores | as above, under `taskset -c 2-7` | 1526 s, of which 1495 s after the venv install (tests 214 s, neuron spec 315 s, neuron faults 721 s, synapse spec 222 s) |

Against 632aa15 (2490 s on two cores, below) the jitter bench is what was added. Its five runs on the extracted neuron took 98 s to 105 s each in the two-core run and 93 s to 102 s in the six-core run, and the neuron's spec check grew from 795 s to 945 s on two cores. The tests grew from 253 s to 264 s with the sources' and the jitter runner's tests (the 13 s transient of the four sources, the white-only bench on the schematic at tt and the regeneration of the source library). The rate and transfer benches took trtol=1 in the same change, whose cost was not traced apart from the jitter bench's, and the reset level over mismatch is read from the rate bench's existing samples.

At 632aa15 the same two runs took 2490 s on two cores, of which 2442 s after the venv install (tests 253 s, neuron spec 795 s, neuron faults 815 s, synapse spec 545 s), and 1565 s on six (tests 199 s, neuron spec 278 s, neuron faults 809 s, synapse spec 203 s). No 8-core run was timed at either commit. The six-core run's longest part, the neuron's fault check, runs its samples one after another and takes nearly the same time on two cores as on six.

At 12a46a6 the same two runs took 2061 s on two cores (tests 179 s, neuron spec 621 s, neuron faults 687 s, synapse spec 505 s) and 1256 s on six. Since then the neuron's sign-off gained the rest rows at ff and 85 C (31 DC runs of the rest_margin bench on the extracted cell) and the fault mirror_low_threshold (one rebuild, one extraction and one DC run), both configurations set gmin to 1e-15 for every run, and the top cell grew with its mirror. On two cores that took the neuron's spec check from 621 s to 795 s and its fault check from 687 s to 815 s. How the 174 s of the spec check split between the new runs, the gmin and the larger extracted netlist was not traced.

Against bc71042 (4475 s on two cores) two cuts paid for the synapse's larger sign-off. The neuron's rest margin over 30 samples at tt is a DC run of its own (`benches/rest_margin.sp`) in place of 30 quiescent runs of 50 ms on the extracted cell, which took the neuron's spec check from 1575 s to 621 s on two cores. The synapse's response benches bound their step at 50 us in place of 20 us, which halves their run time and moved no figure by more than 0.48% ("Synapse notes"). The neuron's fault check took 687 s against 1170 s at bc71042 with the same 605 runs, a difference that was not traced. The synapse's sign-off makes 333 ngspice runs: its four benches at the five corners and the two crossings (28), 30 mismatch samples at each of the five corners for each of the two response benches (300), and the planted fault's five operating points.

Before the synapse, at commits 5d89324 and 4122b83, CI took 1147.6 s on 8 cores and 1872.4 s on two.

The neuron's sign-off made 1,298 ngspice runs at 632aa15, counted as the `run.sp` files under `build/signoff/lif_neuron/` of the two-core run: 692 in the spec check and 606 in the planted-fault check (1,266 at 12a46a6). The spec check's runs are:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 425 | one a corner for the mirror_gain and mirror_diode rows, 30 mismatch samples at each of the five corners, and 300 at tt_cold; the cold row's first 30 samples are the five-corner row's tt_cold decks, which signoff runs once |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |
| quiescent | 5 | one a corner |
| rest_margin | 61 | 30 mismatch samples at tt for the net current into `vmem` at rest, and at ff and 85 C the nominal cell and 30 samples |
| rate | 155 | one a corner, and 30 mismatch samples at each of the five corners for the rate mismatch row |
| spike_energy | 5 | one a corner, each with four search runs and the energy run |
| spike_width | 5 | one a corner |
| transfer | 5 | one a corner, each with seven levels of up to 80 ms |
| jitter | 5 | one a corner, 130 ms with the device noise sources, added at e1e38c0 and not in the count above |
| parts_reset | 7 | one a corner and the two crossings, on the extracted parts |
| parts_spike_width | 7 | one a corner and the two crossings, on the extracted parts |

On the extracted top cell, with its 888 wire resistors, a run costs several times its schematic run. In the sign-off at c7d7f94 the quiescent runs took 36 s each, the transfer runs 97 s and the rate runs 5 s. Commit e1329ff bounded the largest time step by the bench (2 us for the rate and the energy, 10 us for the 50 ms at rest, an 8,000th of each transfer level), which cut the spec check from 366 s to 250 s on 8 cores. The fault check takes most of the time now. signoff runs each entry's samples one at a time, so the 150 rate runs of the sixteenth-area mirror on the extracted neuron run in a row, and that entry alone takes about ten minutes. The check also repeats the mirror's mismatch rows under two patches (150 and 300 operating points), runs the rest margin at ff and 85 C under the lvt mirror, runs the quiescent bench under the halved leak, runs `pytest` on three patched copies of the project, runs LVS under the halved leak, and runs `make check-guard` on the spike generator drawn without its rings.

Every ngspice run in the benches and the tests sets `num_threads` to 1. Before it did, two of the test runs on two cores took each other's cores away, with two threads each, and a quiescent run that takes seven seconds on one thread had not finished after six minutes.

Earlier figures: at commit 13db30c, with the five parts drawn and the top cell at schematic level, one whole CI run took 405.9 s on 8 cores and 736.3 s on two cores, with 1,256 ngspice runs. At commit b8d18e5, with the neuron at schematic level and nine benches, it took 281.5 s on 8 cores and 541.3 s on two cores, with 1,002 ngspice runs. At commit 0017b10, with the three core cells alone, it took 102.7 s on 8 cores and 162.5 s on two cores, with 887 ngspice runs.
