# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds every schematic netlist and the five parts' layouts and LEF from source (`make cells`), checks the spike generator's guard rings (`make check-guard`), runs the tests (`make test`), signs the neuron off with `signoff run signoff/lif_neuron.toml` and runs `make check-signed`. The figures below were measured at commit 13db30c, with the five parts drawn, the top cell at schematic level and eleven benches in the sign-off.

| what | command | wall time |
|---|---|---|
| one whole CI run on 8 cores | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash -c 'time bash .ci/run'` | 405.9 s, of which 378 s after the venv install (tests 64 s, spec 91 s, faults 217 s) |
| the same CI run on two cores | as above, started under `taskset -c 0,1` | 736.3 s, of which 706 s after the venv install (tests 87 s, spec 369 s, faults 240 s) |

The sign-off made 1,256 ngspice runs, counted as the `run.sp` files under `build/signoff/lif_neuron/`: 656 in the spec check and 600 in the planted-fault check. The spec check's runs are:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 420 | 30 mismatch samples at each of the five corners, and 300 at tt_cold; the cold row's first 30 samples are the five-corner row's tt_cold decks, which signoff runs once |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |
| quiescent | 35 | one a corner, and 30 mismatch samples at tt for the spike count at rest |
| rate | 155 | one a corner, and 30 mismatch samples at each of the five corners for the rate mismatch row |
| spike_energy | 5 | one a corner, each with four search runs and the energy run |
| spike_width | 5 | one a corner |
| transfer | 5 | one a corner, each with seven levels of up to 80 ms |
| parts_reset | 7 | one a corner and the two crossings, on the extracted parts |
| parts_spike_width | 7 | one a corner and the two crossings, on the extracted parts |

The transfer runs are the longest of the spec check, seven transients in one ngspice process each. The fault check repeats the mirror's mismatch rows under two patches (150 and 300 runs) and the neuron's rate mismatch row under the sixteenth-area mirror (150 runs, 30 samples at each corner), runs `pytest` on three patched copies of the project, and runs `make check-guard` on the spike generator drawn without its rings.

Every ngspice run in the benches and the tests sets `num_threads` to 1. Before it did, two of the test runs on two cores took each other's cores away, with two threads each, and a quiescent run that takes seven seconds on one thread had not finished after six minutes.

Earlier figures: at commit b8d18e5, with the neuron at schematic level and nine benches, one whole CI run took 281.5 s on 8 cores and 541.3 s on two cores, with 1,002 ngspice runs. At commit 0017b10, with the three core cells alone, it took 102.7 s on 8 cores and 162.5 s on two cores, with 887 ngspice runs.
