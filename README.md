# domlet

domlet sizes SKY130 neuromorphic cells from characterised device data and proves them on drawn cells. The first cell is a current-mode leaky integrate-and-fire neuron (`lif_neuron`). Its five parts are drawn as layouts and pass DRC, LVS, extraction and LEF in the sign-off: the input mirror (`lif_mirror`), the membrane capacitor (`lif_membrane`), the leak (`lif_leak`), the spike generator in its guard rings (`spike_generator`) and the reset with its refractory node (`reset_refractory`). The top cell places all five and passes the same checks, and the neuron's benches hold every binding row on its extracted netlist, with wire resistance, at the five corners. Benches of the five extracted parts wired as the top cell hold the reset level and the spike width at the crossings. Each cell goes from an xschem schematic through a layout generator, DRC, LVS and extraction to benches on the extracted netlist once its layout exists.

## Set-up on a fresh machine

The main job builds every schematic netlist, layout and LEF from source and signs the neuron off:

    make venv && make signoff

The tests:

    make venv && make test

CI runs both through `.ci/run`, which also installs what it needs, runs `make check-guard` (the project's own KLayout check of the spike generator's guard rings, `layout/check_guard.py`) after the layouts are built, runs `make check-signed` (the checks that read the sign-off's figures) and `make check-va` (the committed Verilog-A view against the rates that the sign-off has just extracted) after the sign-off, and prints the open items in `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction and the benches on the extracted netlists, at every corner of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice | every simulation |
| OpenVAF | compiles the Verilog-A view for ngspice (`osdi`) |
| xschem | schematics and their netlists (`cells/*.sch`) |
| Magic | the LEF views (`layout/lef.tcl`), and extraction inside `signoff` |
| netgen, KLayout | inside `signoff` |

The sky130A kit is read from `$PDK_ROOT`. Nothing of the kit is copied into the repository.

## Device characterisation

`domlet char` measures the kit's transistors: gm/ID, ID/W, gm/gds and fT tables from a two-dimensional DC sweep, and off-current tables from -40 C to 85 C. `make char` regenerates the committed tables, plots and summaries under `data/char/` for nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, pfet_01v8, pfet_01v8_hvt and nfet_01v8, each at tt, ss and ff, and `make bench-char` times the run against the same runs loaded through `.lib`. The tables are described in "Device characterisation".

`domlet noise` runs one device in a common-source stage with an ideal current load and reports its white level, flicker corner, low-frequency slope, integrated noise and the share of each noise generator, each beside its closed form, with `--sweep bias` and `--sweep size` for the two textbook rules. `make noise` regenerates the committed reports under `data/noise/`, described in "Single-device noise". With `--source` it writes the device's noise as a current source for a transient run instead, and with `--sources TABLE` the sources of every device in a table, one `.lib` section a corner. `make sources` writes `benches/jitter_sources.lib` that way from `designs/lif_neuron/noise_sources.toml`, the neuron's devices whose noise reaches `vmem`.

`domlet match` runs 40 fixed-seed Monte Carlo runs of the kit's `tt_mm` section on pairs of several areas, fits A_VT and an A_beta bound to the Pelgrom law, judges the law by its slope and compares A_VT with the kit's own constant. `make match` regenerates the committed reports under `data/match/`: the neuron's four devices and the synapse's two pfets (the latter last made with `domlet match` at commit 23208cc). They are described in "Pair matching".

`domlet size neuron --use sensor-hub` sizes every device of the neuron from those data and a use profile under `designs/lif_neuron/uses/`, and writes `designs/lif_neuron/sizes.toml`, from which the cells are built, and `sizing.json` with its predictions at every corner. Another profile's files go to `designs/lif_neuron/sized/<profile>/`. `make size` regenerates both profiles and the synapse's sizes; the neuron's steps are described in "First-cut sizing of the neuron".

Python packages (from `pyproject.toml`): numpy, scipy, pandas, spicelib, jinja2 (the schematic and Verilog-A templates), matplotlib, pillow (the datasheet tests read its pictures), pytest, laygo2 with pyyaml and gdspy (laygo2 imports both without declaring them), and klayout.

## Build and views

`domlet build neuron` goes from `designs/lif_neuron/sizes.toml` to the signed views in one command. It runs `make cells`, the sign-off's layout checks alone (`signoff run ... --only drc,lvs,pex,lef`, which fail in seconds where the whole run takes a quarter of an hour), then the whole `signoff run signoff/lif_neuron.toml`. From that run it fits and checks the Verilog-A model, runs the schematic's transfer curve at tt for the datasheet, and writes the datasheet. A progress line names each step, its number and the time spent.

Every view is written to `build/stage/lif_neuron/` first, a folder laid out like the project, and the sign-off compares the staged symbol and LEF with the ones `make cells` has just built (`-D views=build/stage/lif_neuron`). Only when the sign-off has ended in PASS or OPEN and the Verilog-A model holds the extracted rates within 10% at every level at tt are the staged files copied over the committed ones, all together, and `views/lif_neuron.stamps.toml` is written with the hash of `sizes.toml`, the commit and command of the build, the sign-off's command and verdict, and the hash of each view. A failed step stops the build with its name and the tail of its log, and leaves every committed view and the stamps as they were. `--skip-signoff` reuses the last run's figures in `build/signoff/lif_neuron/` while designing, and the stamps and the datasheet say so.

| view | path | made from |
|---|---|---|
| symbol | `cells/lif_neuron.sym` | the port table in `domlet/views.py` (`domlet symbol neuron`, also run by `make cells`) |
| LEF | `views/lif_neuron.lef` | Magic on the layout |
| Verilog-A | `views/lif_neuron.va` | `cells/templates/lif_neuron.va.j2`, with each corner's parameters fitted to the run's transfer rows |
| datasheet | `doc/lif_neuron.md`, with its plots and the run's figures under `doc/lif_neuron/` | the run, `signoff/pending` and `sizing.json` (`domlet/datasheet.py`) |

The Verilog-A model is a view for system simulation and never stands in inside a signed bench. It holds the membrane and the refractory state on internal nodes with `ddt`, and its threshold is a smooth comparator with hysteresis, because OpenVAF here compiles `@(cross)`, `case` and state kept across time steps without a message and then ignores them. Its parameters at each corner are the charge per spike, leak and dead time fitted to the seven `transfer_rate_*` rows, with the mirror's gain and diode voltage from the `mirror_gain` and `mirror_diode` rows. The `corner` parameter picks the corner (0 tt, 1 ss, 2 ff, 3 tt_cold, 4 tt_hot). The view's supply current carries the rest current and the membrane's charge only, not the spike generator's current along the ramp, so it draws well under the cell's energy per spike, and its spike is wider than the cell's. Take power and spike width from the specification rows. `make check-va` compiles the committed model and runs it at the transfer levels against the last sign-off run, so a design change that the model no longer follows fails CI until the build is run again.

## Synapse

The second cell is a differential-pair integrator synapse (`dpi_synapse`), at schematic level so far. `domlet size synapse --use sensor-hub` sizes it from the characterisation and matching data and the profile `designs/dpi_synapse/uses/sensor-hub.toml`, and writes `designs/dpi_synapse/sizes.toml` and `sizing.json` with its predictions at every corner. `cells/dpi_synapse.sch` is written from `cells/templates/dpi_synapse.sch.j2` and those sizes, with the diffusion areas that the layout will draw, and `python3 benches/synapse_bias.py --write benches/syn_*.sp` writes the benches' bias branches from the same file. `signoff/dpi_synapse.toml` runs its four benches (`syn_quiescent`, `syn_decay`, `syn_response` at the neuron's narrowest spike of 137 ns and `syn_response_wide` at its widest of 274 ns) on the schematic at the five corners and at the two crossings, and `make signoff` runs it after the neuron's. The circuit, its sizing, its figures and what is still missed are in "Synapse notes".

## Jitter

The jitter bench (`benches/jitter.sp`) fires the neuron at 1 nA with a noise current source across each device whose noise reaches `vmem`, for about 110 intervals, and prints the spread of the intervals (`isi_cv_pct`) and their mean rate. The sources are held Gaussian samples of `trrandom`, which repeats under signoff's seed, shaped to the spectra of `domlet noise`. Their levels differ by corner, so the bench is a command of signoff's (`python -m domlet.jitter`), which writes the run's deck with the corner's section of the sources. The sources, their checks and the figures are in "Interspike-interval jitter".

## Crossings

The specification's process and temperature ranges cross at ss and -40 C and at ff and 85 C, at its one supply of 1.2 V. `make crossings` runs each block's shortest benches there once, outside CI: the neuron's rate, rest, leak, reset and spike-width benches on its extracted cell and the synapse's quiescent, decay and response benches on its schematic. What they print is kept in `build/crossings/`, and each block's notes hold the table with the commit that made it. A case that missed there and was mended is kept as a row of the sign-off (the `*_fast_hot` and `*_slow_cold` rows).

## Layout

The layout generators in `layout/` are built on laygo2, on our own sky130 technology for it (`layout/sky130.py`): MOSFET, tap, guard ring and via templates, a 5 nm placement grid, and routing grids on li1, met1 and met2. laygo2 places the devices, routes them and writes the GDS. No kit layout cell or kit device generator is used.

klayout.db stands in where laygo2 0.6.9 can't serve:

| need | what laygo2 does | what we do |
|---|---|---|
| GDS units | its GDS export ignores the scale arguments and writes the integer grid coordinates as um | klayout.db rescales the file by 1/1000 |
| port labels | pin text lands on layer 0/0, and Text objects are not exported | klayout.db moves the text to met1 label (68/5) over the met1 pin shape (68/16) |
| cell boundary | none | klayout.db draws a 235/4 boundary over the whole cell, because Magic otherwise leaves the NPC out of the LEF size |
| labels of inner nets | Text objects are not exported, and a pin would make the net a port | klayout.db writes the top cell's vmem, rn and xspike_a labels as text on their metal's label layer, with no pin shape |

Vias are drawn as our own templates too, because laygo2 exports a plain instance as a reference to a cell that is not in the file. Magic writes the LEF views (`layout/lef.tcl`).

The top cell (`layout/lif_neuron.py`) takes each part from its generator's `draw()` and places the part's shapes as one instance of a template built from them (`sky130.part_template`), so every part is drawn in it exactly as in its own GDS. The membrane is at the bottom with the leak beside it, the mirror spans both (its row of 51 um is the cell's width), and the spike generator and the reset stand on top with their vdd rails in line. One met2 vertical carries vmem from the membrane's strap through the mirror's strap up to the spike generator's own vmem vertical, and the leak and the reset join the membrane's and the mirror's straps. The top cell labels the inner nets that the benches probe: vmem, rn and the spike generator's starved node, which the extracted netlist calls xspike_a.

## Files

| path | what it holds |
|---|---|
| `views/` | the neuron's LEF and Verilog-A views and the stamps of every view, written by `domlet build neuron` |
| `designs/lif_neuron/sizes.toml` | device sizes of every cell, generated by `domlet size`, read by the schematic templates and the layout generators |
| `designs/lif_neuron/uses/` | use profiles of the sizing |
| `designs/lif_neuron/noise_sources.toml` | the neuron's devices whose noise reaches `vmem`, with their currents at 1 nA at each corner, from which `make sources` writes the jitter bench's sources |
| `designs/dpi_synapse/sizes.toml` | device sizes and bias currents of the synapse, generated by `domlet size synapse`, read by its schematic template and by `benches/synapse_bias.py` |
| `cells/templates/` | jinja2 templates of the schematics and of the parts' symbols; `make schematics` writes `cells/*.sch` and `cells/*.sym` from them |
| `layout/` | layout generators and the LEF script |
| `benches/` | ngspice benches that `signoff` runs: the core cells' (mirror noise and ratio, membrane charge, leak), the neuron's (quiescent, spike_energy, transfer, rate, spike_width, and jitter with its generated `jitter_sources.lib`) and the synapse's (`syn_*`, whose bias branches `synapse_bias.py` writes and whose pulse trains `pulse_train.py` writes) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `domlet/` | the `domlet` command, the equation layer (`physics.py`), the characterisation (`char.py`, `kit.py`), the noise bench (`noise.py`) and the noise sources for transient runs (`sources.py`), the jitter bench's runner (`jitter.py`), the pair Monte Carlo (`match.py`), the sizing (`size.py` for the neuron, `size_synapse.py` for the synapse), and the build with its views (`build.py`, `views.py`, `verilog_a.py`, `datasheet.py`) |
| `data/char/` | characterisation tables, plots and summaries, generated by `make char` |
| `data/noise/` | noise reports of the nominal benches and their sweeps, generated by `make noise` |
| `data/match/` | matching reports of the six devices, generated by `make match` |
| `doc/` | the neuron's datasheet (generated by `domlet build neuron`), sizing notes, characterisation, single-device noise, pair matching, the design review table, the CI, characterisation and build times |

`make lock` copies the locked specification into `signoff/`. CI never calls it, and `signoff run` compares the copies with the lock.
