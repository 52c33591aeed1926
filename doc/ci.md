# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds every schematic netlist and the three core cells' layouts from source (`make cells`), runs the tests (`make test`) and signs the neuron off with `signoff run signoff/lif_neuron.toml`. The figures below were measured at commit b8d18e5, with the neuron drawn at schematic level and its five benches in the sign-off.

| what | command | wall time |
|---|---|---|
| one whole CI run on 8 cores | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash -c 'time bash .ci/run'` | 281.5 s, of which 246 s after the venv install (tests 61 s, spec 73 s, faults 107 s) |
| the same CI run on two cores | as above, started under `taskset -c 0,1` | 541.3 s, of which 499 s after the venv install (tests 58 s, spec 278 s, faults 154 s) |

The sign-off made 1,002 ngspice runs, counted as the `run.sp` files under `build/signoff/lif_neuron/`: 522 in the spec check and 480 in the planted-fault check. The spec check's runs are:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 420 | 30 mismatch samples at each of the five corners, and 300 at tt_cold; the cold row's first 30 samples are the five-corner row's tt_cold decks, which signoff runs once |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |
| quiescent | 35 | one a corner, and 30 mismatch samples at tt for the spike count at rest |
| rate | 35 | one a corner, and 30 mismatch samples at tt for the rate mismatch row |
| spike_energy | 5 | one a corner, each with four search runs and the energy run |
| spike_width | 5 | one a corner |
| transfer | 5 | one a corner, each with seven levels of up to 80 ms |

The transfer runs are the longest of the spec check, seven transients in one ngspice process each, and on two cores the five corners of transfer, the 30-sample quiescent runs of 50 ms each and the rest share two threads. The fault check repeats the mirror's mismatch rows under two patches (150 and 300 runs) and the neuron's rate row under the sixteenth-area mirror (30 runs), and runs `pytest` on five patched copies of the project.

Every ngspice run in the benches and the tests sets `num_threads` to 1. Before it did, two of the test runs on two cores took each other's cores away, with two threads each, and a quiescent run that takes seven seconds on one thread had not finished after six minutes.

Earlier figures, at commit 0017b10 with the three core cells alone: one whole CI run took 102.7 s on 8 cores (64 s after the install) and 162.5 s on two cores (124 s after the install), and the sign-off made 887 ngspice runs.
