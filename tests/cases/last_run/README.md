# Last sign-off run for the build tests

`values.csv` and `table.md` are the sign-off's own files from `signoff run signoff/lif_neuron.toml --only spec` in a clean clone of fd97d2f, after `make cells` there. `rate_samples.csv` holds the rate at 1 nA of each Monte Carlo sample of the same run, read from the `rate_hz` line of each sample's ngspice log by `domlet.build.rate_samples`; it reads the same as the run at fc5d9eb that the files came from before. The build tests lay them out as a last run in a copy of the project and build with `--skip-signoff`.
