# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds the three core cells from source (`make cells`), runs the tests (`make test`) and signs the neuron off with `signoff run signoff/lif_neuron.toml`. The figures below were measured on this project's 8-core machine at commit 0017b10, the core-cell state of the neuron with the mirror at 4.2 um units.

| what | command | wall time |
|---|---|---|
| one whole sign-off | `time signoff run signoff/lif_neuron.toml`, after `make cells`, with `.venv/bin` first on PATH as in CI | 59.7 s (spec 14.6 s, faults 44.2 s) |
| one whole CI run | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash .ci/run` | 102.7 s, of which 64 s after the venv install (spec 19 s, faults 42 s) |
| the same CI run on two cores | as above, started under `taskset -c 0,1` | 162.5 s, of which 124 s after the venv install (spec 50 s, faults 70 s) |

The sign-off made 887 ngspice runs, counted as the `run.sp` files under `build/signoff/lif_neuron/`: 437 in the spec check and 450 in the planted-fault check. The spec check's runs are:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 420 | 30 mismatch samples at each of the five corners for mirror_ratio_mismatch, and 300 at tt_cold for mirror_ratio_mismatch_cold; the cold row's first 30 samples are the five-corner row's tt_cold decks, which signoff ran once (their run folders were written before the tt_hot samples, and the cold row's samples 31 to 300 after them) |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |

Each run is a single operating point, a `.noise` sweep or a 1 ms transient on a cell of at most 12 devices, so the whole spec check takes about 15 s. The fault check takes about 44 s: two planted faults run `pytest tests/test_physics.py` on patched copies, and two rebuild the mirror from patched sizes (schematics, netlists, layouts, `make cells`). The mirror drawn at a sixteenth of its area runs the mirror ratio bench's 30 mismatch samples at each of the five corners (150 runs); the first-cut 3 um width runs the cold row's 300 samples at tt_cold (300 runs).

The full neuron will add the spike_energy, transfer, rate and quiescent benches at five corners, the 30-sample rate Monte Carlo and the repeat of one row under each specification fault. The plan counts 150 to 330 runs for that, so the time will be decided by the transient benches of the assembled neuron, and this page will be remeasured then. The plan's count takes Monte Carlo at tt only; the mirror's rows run it at all five corners and with 300 samples at tt_cold, so their 420 runs and their 450 repeats under the planted faults already stand outside that count. On two cores the part after the install took 124 s against 64 s on eight, and the install took 38 s against 39 s; the 60-minute CI limit leaves room for the assembled neuron's benches on either.
