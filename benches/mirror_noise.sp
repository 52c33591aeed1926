* mirror_noise: input-referred noise of the input mirror, 1 Hz to 10 kHz at 1 nA

Xdut iin vmem 0 lif_mirror

* 1 nA into iin; the output is held at mid-swing and its current sensed by H1
Iin 0 iin dc 1n ac 1
Vhold hold 0 dc 0.9
Vsense vmem hold dc 0
H1 nout 0 Vsense 1

.control
set num_threads=1
op
noise v(nout) Iin dec 20 1 10k
setplot noise2
let noise_pct = 100 * inoise_total / 1e-9
print noise_pct
.endc
.end
