Design review
=============

The first table follows the fifteen findings of the first round of "Design review
of the plan" on the domlet architecture, numbered as in that document, and the later
rounds follow under their own headings. For each we give its
severity, the case in which the plan fails, the fix now in the plan (or why
there is none), and what in this project covers it. Work that waits for a later
part is named by its row in the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The halved-leak-L fault cannot fail spec:quiescent_current. At rest
       ``vmem`` sits at ``vdd``, and the leak carries only the 4 pA to 6 pA
       drawn by the off nfet_01v8_lvt devices on ``vmem`` at 85 C. A branch
       that did conduct at rest is held to 16.7 nA by the energy row, and
       twice that is still far below 100 nA.
     - None in the design. The entry is run as the specification names it and
       its expected miss is listed with this arithmetic. A second entry
       expects lvs to fail, because a layout-only change breaks the size
       match. No standing current is added to catch the fault.
     - The entry leak_l_halved is missed and listed
       (``lif_neuron:faults:leak_l_halved``): with the leak's L halved in
       its layout the extracted neuron's quiescent current reads 0.008 nA
       to 0.98 nA, against 0.008 nA to 1.07 nA as drawn, while its rest
       margin grows from 20.1 pA to 60.6 pA at tt_hot (``signoff sim`` on a
       patched copy of 2884f42). The entry leak_l_halved_lvs catches the
       patch.
   * - 2
     - serious
     - The 1 nA rate bench. Starved at 5 nA, an inverter with a starved
       pull-up switches at 0.34 V at tt (0.28 V to 0.41 V over the corners).
       One with a starved pull-down switches at 1.0 V to 1.14 V, where its pfet
       leaks 19 nA to 27 nA at ff and 85 C and it cannot pull low. An
       unstarved inverter switches at 0.62 V to 0.66 V but draws 300 pC to
       2000 pC of crowbar charge along the 1 nA ramp.
     - The switching point is taken from a DC sweep of the chosen first
       inverter at its starving current at every corner. The membrane is sized
       from the kit's C(V) over the swing from ``vdd`` to that point, and the
       claim that the gate stays in inversion is dropped.
     - The quiescent bench sweeps the held ``vmem`` at every corner and prints
       the switching point: 341 mV at tt, 286 mV to 406 mV over the five
       corners, 255 mV and 433 mV at the two crossings. The membrane was
       resized from it (finding 10). ``domlet size`` writes the switching point
       of every corner into ``sizing.json`` from a DC sweep of the first
       inverter alone, and ``tests/test_size.py`` holds it at tt to the
       quiescent bench's sweep of the whole neuron within 1%.
   * - 3
     - serious
     - The first spike at every corner, and the 100 pA level at ff and
       tt_hot. A feedback nfet left on during the spike sinks 4.6 uA to 43 uA
       against the 1.1 uA to 2.0 uA of a reset pfet of L 4 um, and the
       membrane latches low. A reset pfet of W 0.42 um and L 1 um leaks 82 pA
       to 125 pA into ``vmem``, which keeps the 100 pA level from firing. At
       L 4 um it still leaks 9 pA to 22 pA.
     - The refractory node opens the feedback path through a series nfet, so
       the reset does not fight it. The reset pfet is sized for at most 20 pA
       of off-current at ff and tt_hot. That needs L of 4 um or more, and more
       than 4 um at W 0.42 um, where 4 um still gives up to 22 pA.
     - The off-current table of "Device characterisation" (``make char``):
       at W 0.42 um the pfet leaks 23.4 pA at L 4 um and 14.5 pA at L 6 um at
       tt_hot, so L 4 um misses the 20 pA budget. The drawn reset is a
       standard-threshold pfet_01v8 (finding 21), which ``domlet size`` runs
       at every corner and at ff and 85 C against the same budget, and
       spec:rate_span and spec:rate_monotonic are met at every corner on the
       extracted neuron (sign-off run at c7d7f94).
   * - 4
     - serious
     - The transfer bench at tt with 1 pC per spike, 20 us of dead time and no
       leak. I/Q alone gives a span of 100 with no margin, and the dead time
       lowers it to 83 to 86. The mirror's gain also falls from 1.20 at
       100 pA to 1.14 at 10 nA, with the diode at 164 mV, 83 mV and 64 mV at
       100 pA (tt, tt_hot, ff at 85 C) and the output at 0.9 V. That alone
       gives spans of 95, 93 and 90. With no input the mirror output and a
       1/0.5 um feedback device leak 29 pA (tt_hot) and 54 pA (ff at 85 C)
       off ``vmem``. This fires a cell with a weaker leak while idd rises by
       picoamps only.
     - The budget allows at most 10 us of dead time at 10 nA, a tracking leak
       of 30 pA to 60 pA at every corner, and at most 10 pA of off-current
       pulling ``vmem`` down at ff and tt_hot. Each transfer level runs for at
       least three intervals at the slowest corner, and the 100 pA level is
       checked at the slow cold crossing. The quiescent bench counts spikes
       over 50 ms, held at 0 by a project row (amended below, case 1).
     - The leak bench with the leak_mid_swing and leak_low_swing rows (30 pA
       to 60 pA with ``vmem`` at 0.9 V and 0.6 V, every corner). The leak is
       a stack of six 0.42 x 8 um pfets, weak enough that its bias diode
       stays in saturation at ff and 85 C, where a single 1 x 8 um device
       carried 159 pA from a 40 pA reference. On the extracted neuron
       spec:rate_span reads 119.6 to 143.3 at the five corners, and the
       quiescent rows hold the spike count at 0 and the net current at
       20.1 pA or more (sign-off run at c7d7f94). ``domlet size`` predicts
       the span at every corner in ``sizing.json``.
   * - 5
     - serious
     - ``domlet noise --device pfet_01v8_lvt --w 4 --l 2 --id 1n``. The corner
       is near 24 Hz, so a fit over 1 Hz to 10 Hz reads -7.5 dB/dec. With the
       white level removed it reads -8.8 dB/dec (ef 0.88), and the nfet reads
       -12.0 dB/dec (ef 1.2). Over 1 Hz to 10 kHz the nfet's flicker integral
       comes within 5% of the log10 fault's figure, so a comparison with
       simulation lets that fault through.
     - Every flicker form carries the exponent e, in the PSD, the corner and
       the integral. The slope is fitted below fc/3 with the plateau
       subtracted, and the sweep starts at 0.01 Hz when fc is under 100 Hz.
       The -10 dB/dec line is printed beside the kit's figure, and the pfet's
       miss is listed. The log10 fault is caught on hand values.
     - ``tests/test_physics.py`` (corner and integral at exponents of 0.88,
       0.9 and 1.2, and the pure 1/f integral of 9.21) with the
       ``[[fault]]`` entry for the flicker_log10 patch. The noise report of
       "Single-device noise" (``make noise``), which fits -8.81 dB/dec on the
       pfet and -12.00 dB/dec on the nfet with the plateau subtracted, and
       lists both against -10 dB/dec in the pending list.
   * - 6
     - serious
     - A first inverter with a pfet of W 0.42 um and L 2 um starved at
       150 nA, switching at 0.60 V while ``vmem`` falls at 0.6 mV/us. It draws
       about 27 pJ before it switches, more than the whole 20 pJ row. At L 4 um
       and 72 nA it draws 11 pJ to 14 pJ, and at L 14 um and 20 nA it draws
       3.1 pJ to 4.0 pJ, with the switching point between 0.48 V and 0.68 V
       over the corners.
     - The starving current is held to 15 nA or less with a long-L input
       device sized from the characterisation tables. The feedback stops once
       the spike latches.
     - The starving current is 5 nA, and spec:energy_per_spike reads 4.0 pJ
       to 7.7 pJ on the extracted neuron at the five corners (sign-off run at
       c7d7f94). The first inverter's
       conduction on the way down takes about 4 pJ of the 5.4 pJ at tt, which
       ``tests/test_neuron.py`` estimates from the held supply current and
       the membrane's C(V) to within 30%; Q VDD with the rest current alone
       gives 1.4 pJ and is a listed miss of the same file.
   * - 7
     - serious
     - A pfet_01v8_lvt of W 0.42 um and L 0.35 um held off across 1.2 V in
       the spike generator. It leaks 47 nA at ff, 32 nA at 85 C and 2.4 nA at
       tt. At ff the same device leaks 1.6 nA at L 0.5 um and 0.11 nA at
       L 1 um. One such device costs 56 pJ per spike at 1 kHz at ff, and three
       of them exceed the quiescent limit.
     - ``domlet size`` refuses a pfet_01v8_lvt shorter than 1 um where it is
       held off across a supply or against a bias of nanoamps. ``domlet char``
       writes off-current for L up to 8 um at every corner, including -40 C
       and 85 C.
     - The off-current tables in ``data/char/`` for L from the shortest bin
       to 8 um at tt, ss, ff, tt_cold and tt_hot (``make char``), which read
       46.9 nA at L 0.35 um and 107 pA at L 1 um at ff. ``tests/test_size.py``
       holds the refusal, and spec:quiescent_current and
       spec:energy_per_spike are met at ff and tt_hot on the extracted neuron
       (sign-off run at c7d7f94).
   * - 8
     - serious
     - The sigma-against-W L patch (sigma fitted against 1/(W L) in place of
       1/sqrt(W L)) over areas of 1, 4 and 16 um^2. An unweighted fit through
       the origin is dominated by the 1 um^2 pair, so A_VT moves only from
       7.72 mV um to 8.26 mV um (+7%). That is inside the ±17% interval that
       40 runs give.
     - The fit is weighted by 1/sigma^2, under which the wrong law reads
       +33%, and the law is judged by the slope and residual of the same fit.
       A test feeds a noise-free table made from a known A_VT and holds the
       result to 1%.
     - ``tests/test_match.py`` (a noise-free table over 1, 4 and 16 um^2 and
       at one 4 um^2 area, both held to 1%) and the ``[[fault]]`` entry
       sigma_against_wl, which signoff's fault check catches. The kit runs of
       "Pair matching" give the law's slope with a standard deviation of
       0.058, so -1 lies far outside every device's interval.
   * - 9
     - minor
     - The nfet_01v8_lvt mirror device at 1 nA. The kit's effective gamma
       there is 1.26 against a weak-inversion n/2 of 0.67, so the swapped
       1/gamma (about 1.5) lies nearer the kit than the correct form does.
     - The white level is printed against both the EKV gamma and the
       effective gamma stored by ``domlet char``. The swap is caught on hand
       values.
     - ``tests/test_physics.py`` (strong-inversion gamma of 2/3, where the
       swap gives 3/2) with the ``[[fault]]`` entry for the gamma_inverted
       patch. The noise report prints the white level against both gammas:
       on the nfet at 1 nA it reads 2.08 times the EKV figure and 1.08 times
       the effective-gamma figure ("Single-device noise").
   * - 10
     - minor
     - The plan's first membrane of 2 pF over a 0.5 V swing. The swing from
       ``vdd`` to a 0.6 V switching point is 0.6 V, so Q is 1.2 pC (830 Hz at
       1 nA before dead time). The gate capacitance averaged over that swing
       is 7.26 fF/um^2 at tt rather than 7.5.
     - C, Q and area follow from the kit's C(V) over the switching-point range
       of finding 2.
     - In part. The membrane uses 7.4 fF/um^2, the tt average over 0.6 V to
       1.2 V from an ngspice AC sweep of a 5 x 5 um gate (171 fF at 0.6 V,
       191 fF at 1.2 V). It is drawn as 12 unit gates of W 5 um and L 4.6 um
       (276 um^2, about 2.0 pF). The membrane bench prints the charge, and the
       membrane_charge row asked for 1.0 pC to 1.4 pC. The spike generator's
       switching point then came out at 341 mV at tt, not 0.6 V, and twelve
       units held 1.64 pC over the real swing, which gave 670 Hz at 1 nA. The
       membrane is now eight units (231 um^2), and the row holds the charge
       from 0.34 V to 1.2 V to 0.9 pC to 1.3 pC, sized for 1.1 pC. The
       extracted membrane reads 1.10 pC to 1.12 pC, and the rate at 1 nA is
       985 Hz at tt on the schematic (rate bench).
   * - 11
     - minor
     - The match report compares the fitted A_beta with the kit's zero. An
       interval on a standard deviation cannot contain 0, so the comparison
       fails on a correct fit.
     - A_beta is reported as a 95% upper bound and compared with zero within
       an absolute tolerance stated in the test.
     - ``tests/test_match.py``, which holds the 95% upper bound of A_beta
       under 0.5 %um (0.5e-2 um as a fraction). The kit runs read bounds of
       0.16 %um to 0.31 %um, which come from VT through mobility degradation
       ("Pair matching").
   * - 12
     - minor
     - A clean CI checkout that runs ``make lif_neuron`` before
       ``signoff run``. The Verilog-A fit needs the extracted transfer rates,
       which exist only after the sign-off run, and the transfer bench printed
       only the span.
     - The transfer bench prints the rate of every level. The fit, the
       OpenVAF compile and the 10% check run in ``domlet build`` after
       ``signoff run``, reading report.json.
     - ``domlet build neuron`` fits the model to the run's
       ``transfer_rate_*`` rows (finding 23) after ``signoff run`` and
       stops unless the model holds them within 10% at tt. ``make check-va``
       runs the committed model against the rates of the same CI run's
       sign-off, and ``tests/test_build.py`` stops a build whose rates the
       model cannot follow.
   * - 13
     - minor
     - The 60-minute CI budget on two cores was claimed without a count. The
       plan holds about 150 to 330 ngspice runs. At 5 s of model loading a
       run this would cost about 28 minutes, but the sign-off decks include
       the section files directly and load in about 0.26 s. Loading is then
       nearer 1.5 CPU minutes, and the simulations themselves set the budget.
     - The plan counts the runs, and this first issue times one whole
       ``signoff run`` and records the figure with its command.
     - The CI notes ("CI time"), which record one timed sign-off run and one
       timed CI run with their commands and the ngspice run count.
   * - 14
     - serious
     - ``domlet char --device nfet_03v3_nvt --l 0.5,1,2`` and a native pair at
       W = L = 2 um. The model bins end at L 0.908 um, so ngspice stops with
       "could not find a valid modelname" at L 1 um and the device gets no
       matching data. At L 0.5 um the threshold is -0.19 V at tt, -0.23 V at
       ff and -0.26 V at 85 C. A sweep from 0 V then starts at gm/ID of 9.2,
       7.9 and 6.9 and does not reach weak inversion.
     - Each device has its own L list and reference geometry. The native
       device uses L of 0.5, 0.7 and 0.9 um, is matched at L 0.8 um with W of
       1.25, 5 and 20 um, and is swept from VGS of -0.6 V.
     - ``tests/test_char.py`` refuses nfet_03v3_nvt at L 1 um, 0.909 um and
       0.499 um with the 0.5 um to 0.908 um bins in the message. The native
       tables in ``data/char/nfet_03v3_nvt/`` start at -0.6 V and reach a
       gm/ID of 34 at L 0.7 um and 0.9 um. At L 0.5 um and ff the peak is 24.7,
       so gm/ID 25 is not reached there. The native pairs are matched at
       L 0.8 um with W of 1.25, 5 and 20 um ("Pair matching").
   * - 15
     - serious
     - The gamma, log10 and W L patches checked against the worked values or
       against kit runs. The worked values (4kTR and Pelgrom) call neither
       gamma nor the flicker integral. The kit's nfet has ef of 1.2, so its
       true integral over 1 Hz to 10 kHz is 4.21 S(1 Hz), against 9.21 from
       ln and 4.00 from log10. Its weak-inversion gamma of about 1.25 is also
       nearer the swapped 1.55 than the long-channel 0.65.
     - Each closed form is tested where its patch moves the result by 2x or
       more, held to 1%. The points are gamma in strong inversion (2/3
       against 3/2), a flicker-only integral at e of 1 (9.21 K against
       4.00 K), and the fit on a noise-free sigma at one area of 4 um^2, where
       the patch doubles A_VT. The kit's flicker is integrated with its fitted
       exponent.
     - ``tests/test_physics.py`` with the ``[[fault]]`` entries for the
       gamma_inverted and flicker_log10 patches, and ``tests/test_match.py``
       with the entry for the sigma_against_wl patch.

Second review
-------------

Three more cases came from a second reading of the plan, in "Cases from a
second review of the plan". All three hold as reasoning on the plan. The first
and the third are built with the schematic neuron; the second waits for the
synapse and stays in the pending list.

Spike count at rest
~~~~~~~~~~~~~~~~~~~

The plan's quiescent bench starts with ``vmem`` at ``vdd`` and counts spikes
over 50 ms. A spike needs about 1.2 pC, so a first spike inside 50 ms needs a
net pull-down of 24 pA, while the off-current budget allows 10 pA. The count
reads 0 even with the leak removed, and it cannot show a cell that fires at
rest.

The quiescent bench will start ``vmem`` about 100 mV above that corner's
switching point and run 50 ms with no input. At every corner ``vmem`` must
rise and the spike count must stay at 0. From that start about 0.2 pC fires
the cell, so a net pull-down of about 4 pA already shows within the window.
The rows quiescent_spike_count, quiescent_spike_count_mc (30 samples at tt)
and quiescent_vmem_rise now hold it, met on the schematic.

Idle synapse output
~~~~~~~~~~~~~~~~~~~

No row of the plan limits what the synapse sends into ``iin`` with no pulses,
and the neuron treats that current as input. An output pfet of L 1 um leaks
82 pA to 125 pA at ff and tt_hot, more than the 30 pA to 60 pA of the leak,
so the neuron can fire with no presynaptic activity.

The synapse gets a row of the project's own. With no pulses at its input, its
output current into a node held at the neuron's ``iin`` voltage must be at
most 10 pA at every corner. After the mirror's gain this adds about 12 pA to
the neuron's own 10 pA of pull-down, which leaves the leak's 30 pA floor in
control. The linearity row is defined at each input rate from 10 Hz to 100 Hz
as the deviation of the mean output from its proportional value (the 100 Hz
output scaled by rate), in percent of that proportional value. Low rates then
count as much as high ones. Finding 16 of the second round (below) lowers the
idle limit to 2 pA, a 3% share of the linearity row. The row in the pending
list is ``domlet:row:synapse_idle_output``.

Spike width and polarity
~~~~~~~~~~~~~~~~~~~~~~~~

The plan calls the neuron's ``spike`` a rail-to-rail pulse and gives the
synapse's pulse input no width or polarity. A 10 us spike into a synapse
weighted for 1 ms pulses gives about 10 pA, against the 0.5 nA to 2 nA that
the synapse's response row asks for at 100 Hz.

The ``spike`` output is active-high and driven by its own buffer, with a
minimum and a maximum width into a stated load, held by a project row on the
neuron. The maximum must fit inside the dead-time budget of 10 us at 10 nA.
The spike comes out of two buffer inverters into 50 fF and lasts 147 ns to
268 ns over the five corners at 100 pA and 10 nA on the schematic. The rows
spike_width_min and spike_width_max hold it to 137 ns to 274 ns, well inside
the dead-time budget. Every synapse bench will drive its pulse input with
that pulse at both width limits, and the synapse's weight is set for it.

Found while building
--------------------

Mirror mismatch at the cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan sizes the input mirror for its 6% share of the rate mismatch at the
typical temperature, where W L of about 15 um^2 per device serves. In weak
inversion the current mismatch goes as 1/UT, so at -40 C the same mirror is
about 1.3 times worse, and the project's own row holds the mirror to 6% at
every corner. The first-cut mirror of two 3 x 4 um units a side met that row
with its 30 seeded samples (5.5% at tt_cold) and missed it over 300 samples
(6.24%), both from ``signoff sim signoff/lif_neuron.toml mirror_ratio
--corner tt_cold`` with ``--samples 30`` and ``--samples 300`` on the extracted
mirror. A 30-sample sigma/mean scatters by about 13% of itself, so the gate
could not see a miss this close to the limit.

The units are widened to 4.2 x 4 um, which reads 5.43% over 300 samples at
tt_cold (the sign-off run at commit 0017b10) and keeps the mirror inside its 150 um^2 allotment. A second row,
``mirror_ratio_mismatch_cold``, runs the 300 samples at tt_cold in every
sign-off, and a fault that narrows the units must fail it. Since the mirror
moved to nfet_01v8 (two 0.8 x 8 um units a side), that fault is
``mirror_narrow_width``, which narrows them to 0.5 um. The calculation and the sizes tried are in "First-cut sizing
of the neuron's core cells", section Input mirror.

Reset level over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter bench's mean rate at tt_cold came out 0.8% above the rate and
transfer benches'. Those two ran with ngspice's default trtol, under which the
intervals at tt_cold scattered from 1084 us to 1105 us; they now set
trtol=1, as the jitter and spike-width benches do. Rerun that way, one of the
rate bench's 30 mismatch samples at tt_cold moved from 1040 Hz to 1155 Hz,
and its intervals still changed by 2% with the step. In that sample the reset
stops with ``vmem`` at 1.08 V: the reset pfet_01v8 is drawn with a high
threshold and turns off before ``vmem`` is back at ``vdd``, which finding 21
describes at the nominal corner. The ``reset_level`` row is checked at the
corners and crossings only, where it reads 1210 mV to 1217 mV.

The rate bench now prints the reset level too, and the row
``reset_level_mc`` sets 1170 mV for each of the 30 samples at every corner,
from the same runs. Three samples at tt_cold miss it (1079.9 mV, 1088.0 mV
and 1158.8 mV); every sample at the other corners reaches 1201 mV. The
locked list of open items takes no new row of the neuron's specification,
so the row is printed as a stretch row, and its miss stands in the pending
list as ``domlet:miss:reset_level_mc_cold`` until the reset is resized.

Second round
------------

The findings of the second round of "Design review of the plan", numbered as
there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - serious
     - An idle synapse output of 10 pA adds to the 10 Hz mean only, and breaks
       the linearity row by 12% at a 10 ms time constant.
     - The idle output is held at 2 pA at every corner by a row of the
       project's own, a 3% share of the linearity row.
     - The idle_output row of ``signoff/dpi_synapse.toml`` reads 0.017 pA to
       0.042 pA (tt_hot) on the schematic, with a standard-threshold output
       device, and ``syn_response`` prints the 10 Hz excess beside the
       linearity figure (1.1% at tt_hot) in the sign-off run at 8eff187. The
       planted fault output_low_threshold must fail the idle row. The layout
       items stay pending (``dpi_synapse:spec:idle_output``).
   * - 17
     - minor
     - Two pulse widths printed under one figure read as a sigma/mean of 0.33
       with no mismatch.
     - ``syn_response`` runs at the minimum width, ``syn_response_wide`` at the
       maximum, each with its own figures.
     - ``syn_response`` runs at 137 ns and ``syn_response_wide`` at 274 ns,
       the neuron's spike-width window, each with its own rows, so the
       mismatch rows (``output_mismatch`` and ``output_mismatch_wide``) each
       take one width. ``signoff sim signoff/dpi_synapse.toml syn_response
       syn_response_wide --schematic --samples 30`` runs both.
   * - 18
     - minor
     - Started 100 mV above the switching point, the quiescent bench reads the
       first inverter's starving current, not the rest current.
     - The supply current is read with ``vmem`` settled at ``vdd``, and the
       raised start serves the spike count and the rise only.
     - The quiescent bench prints ``idd_na`` from rest and ``idd_raised_na``
       from the raised start. At tt_hot they read 1.03 nA and 4.2 nA, and
       ``tests/test_neuron.py`` holds the rest figure within a factor of 2 of
       the off-current sum of the devices held off at rest, taken from the
       characterisation tables (0.57 nA).
   * - 19
     - minor
     - A count of 0 and a rise above 0 pass a cell with a 1 pA margin, and
       about one cell in five of an array fires at rest.
     - A DC run holds ``vmem`` at the raised start and prints the net current,
       held at 20 pA or more at every corner.
     - The quiescent_net_current row (26.9 pA at tt_hot to 42.8 pA at ff on
       the schematic), and a case in ``tests/test_neuron.py`` whose leak
       reference is lowered to 3 pA, where the net current falls to 2.1
       pA and fails the row while the count and the rise still pass.
   * - 20
     - minor
     - A failed build leaves a new LEF beside the old Verilog-A and
       datasheet, and signoff empties the report that the datasheet cites.
     - Views are staged and replaced together after the sign-off and the
       Verilog-A check, each stamped with the hash of ``sizes.toml``.
     - ``tests/test_build.py`` applies the LVS-breaking leak patch to a
       copy of the project and runs ``domlet build neuron``. The build
       stops in its layout checks and every committed view, figure and
       stamp is unchanged. The same holds for a sign-off that ends in FAIL,
       a Verilog-A model that misses the 10%, and a missing last run under
       ``--skip-signoff``.

Third round
-----------

The findings of the third round of "Design review of the plan", which the spike
generator, the reset and the neuron's build answer, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - serious
     - A standard-threshold reset turns off once ``rn`` passes vdd - |VT|,
       and at the lvt reset's size leaves ``vmem`` at 0.56 V to 0.75 V.
     - The standard reset is shortened to 0.42 x 1.05 um, the hold is fed by
       1 nA, the capacitor on ``rn`` is a 2 x 2 um pfet on ``vdd``, and the
       leak's reference rises to 48 pA. Both designs were run at the five
       corners and both crossings, and the standard reset is kept because it
       alone fires at 100 pA at ff and 85 C.
     - The reset_level row and its two crossing rows on the parts_reset bench
       (1210.0 mV to 1214.8 mV on the extracted parts in the sign-off run at
       774b9ef, at least 1170 mV), and both designs' figures and reset levels
       in "First-cut sizing of the neuron", section Choice of the reset
       device.
   * - 22
     - serious
     - OpenVAF compiles ``@(cross)`` and state kept across time steps without
       a message and then ignores them, so a threshold-and-reset model never
       resets. A ``case`` statement on the corner parameter compiled the same
       way here and assigned nothing.
     - ``views/lif_neuron.va`` holds the membrane and the refractory state on
       internal nodes with ``ddt``, fires through a smooth comparator with
       hysteresis, and picks its corner through an ``if`` chain. It bounds
       its own step through a spike, because a step across the spike once
       left the membrane half reset.
     - ``tests/test_verilog_a.py`` compiles the model and holds the rate at
       1 nA and 10 nA against the hand figure 1/(q/(gain I - ileak) +
       tdead) within 2%, also under long time steps and with the first
       build's fit, which fired 22% fast at 5 nA before the fix. It also
       checks the committed model at 1 nA against its own parameters.
   * - 23
     - minor
     - The sign-off's files hold one value per row, so the rate of each
       transfer level was in neither ``values.csv`` nor ``report.json``.
     - One stretch row of our own per level (``transfer_rate_100p`` to
       ``transfer_rate_10n``), printed at every corner, and two stretch rows
       for the mirror's gain and diode voltage, which the fit also reads.
     - ``make check-va`` in CI, which fails as a check that can't run when a
       level is missing at any corner (``tests/test_verilog_a.py`` plants a
       missing and an unmeasured level).
   * - 24
     - minor
     - The guard-ring check asked for an n+ ring outside its well, which the
       kit's rules forbid.
     - The n+ ring is one closed loop of n+ tap inside the n-well, which
       encloses it by at least 0.18 um, and the ring encloses every pfet.
     - ``make check-guard`` on the drawn spike generator (n+ ring closed,
       4 of 4 pfets inside, well enclosure 0.180 um, tied to vdd) and its DRC
       in ``signoff run``, both run in CI; the guard_ring_removed fault must
       fail the check.

Fourth round
------------

The findings of the fourth round of "Design review of the plan" that the synapse's
schematic, the neuron's crossings and its jitter bench answer, numbered as there, the
neuron's case at rest at the fast and hot crossing, the slow and cold case of the
synapse's mean output, and the synapse's linearity at a tight solver tolerance.
Finding 27, on the matching of SG13G2, waits for that kit's characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 25
     - serious
     - ngspice's default gmin of 1 pS puts about a picoampere across every
       junction, as large as the synapse's I_tau.
     - Every synapse bench sets gmin = 1e-15, and so do the decks of
       ``domlet size synapse`` (its leakage runs also set abstol = 1e-16).
       Both sign-off configurations set gmin = 1e-15 in their ``[spice]``
       options, so the neuron's benches run with it too. With it the
       extracted neuron's rest margin at tt_hot read 19.81 pA, under its
       20 pA row, where the default had read 20.13 pA; the mirror's mend
       below lifts it.
     - ``tests/test_synapse.py`` reruns ``syn_decay`` at tt_hot with gmin =
       1e-16 and holds the decay time within 1% of the run at 1e-15.
       ``tests/test_neuron.py`` reruns the rest-margin DC run at tt_hot and
       at ff and 85 C with gmin = 1e-16 and holds the net current within 1%.
   * - 26
     - serious
     - The time-constant current (0.14 pA) was below one diffusion's
       junction leakage at 85 C, and the schematic's netlist gave its devices
       no drain areas, so no figure carried it.
     - Every synapse device carries the drain and source areas and perimeters
       that the layout templates draw (``schematic.junctions``), with
       ``vsyn`` on the inner strip of two-finger devices.
       ``domlet size synapse`` runs each device with a diffusion on ``vsyn``
       at tt_hot and at ff and 85 C, and sizes I_tau so that their summed
       leakage (0.525 pA) is at most 15% of it, under the 20% budget: 4 pA a
       device, with the capacitor raised to 921 fF with it.
     - The rows ``vsyn_rest_hot`` and ``vsyn_rest_fast_hot`` (vsyn at most
       10 mV under vdd at rest) and ``decay_time`` at tt_hot, on the
       schematic with the diffusions; the leakage step's tests in
       ``tests/test_size_synapse.py``.
   * - 28
     - minor
     - The sign-off kept only the 100 Hz mean and the linearity, so the means
       at 10, 20 and 50 Hz that a model of the synapse must fit were in no
       file.
     - One stretch row of our own for each rate and width (``mean_10hz`` to
       ``mean_50hz_wide``), printed at every corner.
     - The rows in ``values.csv`` of every sign-off run. The synapse has no
       Verilog-A model yet, so no ``make check-va`` reads them.
   * - 29
     - minor
     - The jitter bench's hand figure counted one shot-noise source of
       2q x 1 nA (0.04% at 1 kHz), while the bench carries both mirror
       devices, the input one through the mirror's gain, so a correct bench
       read twice the figure.
     - The hand figure sums the white sources of the generated library that
       drive ``vmem``: the mirror's output and the leak, and the mirror's
       input times the gain squared. At tt that is 3.43 times 2q x 1 nA,
       0.0698% at 893 Hz with 1.004 nA of net current.
     - ``tests/test_jitter.py``, which runs the bench with flicker off on the
       schematic at tt (0.0785%) and holds it within 30% of that figure,
       and asserts that the single source misses by more than 30%. The
       figures are in "Interspike-interval jitter".
   * - fast and hot at rest
     - serious
     - At ff and 85 C the extracted neuron at bc71042 drove only 7.0 pA up
       into ``vmem`` from 100 mV above its switching point, and two of its
       mismatch samples drove current down and fired with no input. The
       lvt mirror's output (two 4.3 x 4 um units) leaked about 49 pA there
       and the feedback nfet 10 pA, against a leak of 58 pA.
     - ``domlet size neuron`` holds the off-current into ``vmem`` (the
       mirror's output and the feedback nfet, from the off-current tables)
       to its 10 pA budget at every corner and at ff and 85 C. It takes the
       mirror on nfet_01v8 at 0.8 x 8 um (two units a side, the same
       matching share) and lengthens the feedback nfet to 1.5 um, with the
       gating nfet under it shortened to 0.5 um so that the spike width
       stays where it was: 9.02 pA there by the tables. The top cell's
       generator now places a mirror wider than the membrane.
     - The rows ``quiescent_net_current_fast_hot`` (at least 20 pA) and
       ``quiescent_net_current_mc_fast_hot`` (30 samples, at least 5 pA) on
       the extracted cell, the ``mirror_low_threshold`` fault, which puts the
       lvt mirror back and must fail the first, and the mirror step's tests
       in ``tests/test_size.py``.
   * - slow and cold
     - serious
     - At ss and -40 C the mean output at 100 Hz with 137 ns pulses fell
       under 0.5 nA (0.317 nA on the first cut at bc71042, 0.284 nA with a
       15.5 um output). The threshold reference is a pfet's VSG under
       ``vdd``, which grows by about 0.2 V from 27 C to -40 C, so during a
       pulse the pair's common source fell to about 15 mV and the weight
       device and its switches left saturation.
     - ``domlet size synapse`` doubles the output device (and with it the
       threshold copies) from its mismatch width until the means of both
       widths fit the window at every corner and at both crossings: 62 um,
       which lifts ``vthr`` and ``vsyn`` together. The attempts that did not
       mend it are in "Synapse notes", section Sizing.
     - The rows ``mean_output_slow_cold`` and the other ``*_slow_cold`` rows
       at ss and -40 C (0.552 nA in the sign-off run at 7c331dc), and the
       sizing's tests of the output step in ``tests/test_size_synapse.py``.
   * - synapse linearity
     - serious
     - At ngspice's default relative tolerance the 10 Hz to 50 Hz means were
       not converged and the linearity read under 10%. At 1e-4 every
       linearity row fails.
     - None yet.
     - The ``dpi_synapse:spec:linearity*`` rows of the pending list.
