# CI time

CI runs `.ci/run` on a clean clone: it installs the venv, builds the three core cells from source (`make cells`), runs the tests (`make test`) and signs the neuron off with `signoff run signoff/lif_neuron.toml`. The figures below were measured on this project's 8-core machine on the core-cell state of the neuron.

| what | command | wall time |
|---|---|---|
| one whole sign-off | `time signoff run signoff/lif_neuron.toml`, after `make cells` | 7.6 s |
| one whole CI run | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash .ci/run` | 49 s, of which 11 s after the venv install |

The sign-off made 47 ngspice runs, counted as the run folders under `build/signoff/lif_neuron/spec/`:

| bench | runs | why |
|---|---|---|
| mirror_noise | 5 | one a corner |
| mirror_ratio | 30 | mismatch samples at tt |
| membrane | 5 | one a corner |
| leak | 7 | one a corner, and the two crossings ff at 85 C and ss at -40 C |

Each run is a single operating point, a `.noise` sweep or a 1 ms transient on a cell of at most 12 devices, so the whole spec check takes about 3 s. The two planted faults run `pytest tests/test_physics.py` on patched copies in another 3 s.

The full neuron will add the spike_energy, transfer, rate and quiescent benches at five corners, the 30-sample rate Monte Carlo and the repeat of one row under each specification fault. The plan counts 150 to 330 runs for that, so the time will be decided by the transient benches of the assembled neuron, and this page will be remeasured then. On a 2-core machine we expect the figures above to grow about threefold, since ngspice runs one thread a run.
