# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds the three core cells from source (`make cells`), runs the tests (`make test`) and signs the neuron off with `signoff run signoff/lif_neuron.toml`. The figures below were measured on this project's 8-core machine at commit 4ed9cec, the core-cell state of the neuron.

| what | command | wall time |
|---|---|---|
| one whole sign-off | `time signoff run signoff/lif_neuron.toml`, after `make cells` | 30.6 s |
| one whole CI run | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash .ci/run` | 68.1 s, of which 34 s after the venv install |
| the same CI run on two cores | as above, started under `taskset -c 0,1` | 111.2 s, of which 74 s after the venv install |

The sign-off made 317 ngspice runs, counted as the `run.sp` files under `build/signoff/lif_neuron/`: 167 in the spec check and 150 in the planted-fault check. The spec check's runs are:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 150 | 30 mismatch samples at each corner |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |

Each run is a single operating point, a `.noise` sweep or a 1 ms transient on a cell of at most 12 devices, so the whole spec check takes 6 s. The fault check takes 24 s: two planted faults run `pytest tests/test_physics.py` on patched copies, and the mirror drawn at a sixteenth of its area is rebuilt from the patched sizes (schematics, netlists, layouts) and runs the mirror ratio bench's 30 mismatch samples at each of the five corners.

The full neuron will add the spike_energy, transfer, rate and quiescent benches at five corners, the 30-sample rate Monte Carlo and the repeat of one row under each specification fault. The plan counts 150 to 330 runs for that, so the time will be decided by the transient benches of the assembled neuron, and this page will be remeasured then. The plan's count takes Monte Carlo at tt only; the mirror's row runs it at all five corners, so its 150 runs and their 150 repeats under the planted fault already stand outside that count. On two cores the part after the install took 74 s against 34 s on eight (spec 24 s, faults 46 s), and the install took 37 s against 34 s.
