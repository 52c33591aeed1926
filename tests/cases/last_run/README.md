# Last sign-off run for the build tests

`values.csv` and `table.md` are the sign-off's own files from the whole `signoff run signoff/lif_neuron.toml` that `domlet build neuron` ran at c5adade, copied from `build/signoff/lif_neuron/spec/`. `rate_samples.csv` holds the rate at 1 nA of each Monte Carlo sample of the same run, as the build wrote it with `domlet.build.rate_samples` from the `rate_hz` line of each sample's ngspice log. The build tests lay them out as a last run in a copy of the project and build with `--skip-signoff`.
