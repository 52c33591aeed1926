* syn_decay: time constant of the output's decay after a burst of pulses, fitted as one exponential

Xdut vdd 0 pre vw vthr vtau out dpi_synapse

* Output into a copy of the neuron's first input diode, two nfet_01v8_lvt of 4.3 x 4 um. The
* neuron's mirror has since moved to nfet_01v8 (1.6 x 4 um), and the synapse is resized for it
* with its layout.
Vout out load dc 0
Xload1 load load 0 0 sky130_fd_pr__nfet_01v8_lvt W=4.3 L=4
Xload2 load load 0 0 sky130_fd_pr__nfet_01v8_lvt W=4.3 L=4

Vdd vdd 0 dc {vdd}

* Bias branches run from a supply of their own, so vdd carries the cell's current alone. Each
* reference diode is an instance of its own, because the kit draws one threshold shift an
* instance, and m=10 would give all ten the same one.
* the bias branches below are written by python3 benches/synapse_bias.py
Vbias vbias 0 dc {vdd}
* vw: diode copy of the weight device, fed by 80 uA
Iw vbias vw dc 80u
Xwd vw vw 0 0 sky130_fd_pr__nfet_01v8_lvt W=160 L=1
* vthr: 10 diode copies of the output device, fed by 72 pA together
Ithr vthr 0 dc 72p
Xthd1 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd2 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd3 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd4 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd5 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd6 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd7 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd8 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd9 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
Xthd10 vthr vthr vbias vbias sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=2
* vtau: 10 diode copies of the time-constant device, fed by 40 pA together
Itau vtau 0 dc 40p
Xtad1 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad2 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad3 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad4 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad5 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad6 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad7 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad8 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad9 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2
Xtad10 vtau vtau vbias vbias sky130_fd_pr__pfet_01v8_hvt W=1.7 L=4 nf=2

* The default gmin of 1 pS leaks about a picoampere out of vsyn at 1 V, as large as the
* time-constant device's current, so it is set a thousand times lower.
.option gmin=1e-15 method=gear
* twenty pulses of 137 ns at 100 Hz, the last at 191 ms
* the train below is written by python3 benches/pulse_train.py burst --count 20
Vpre pre 0 pwl(0 0
+ 0.001 0 0.001000001 1.2 0.001000138 1.2 0.001000139 0
+ 0.011 0 0.011000001 1.2 0.011000138 1.2 0.011000139 0
+ 0.021 0 0.021000001 1.2 0.021000138 1.2 0.021000139 0
+ 0.031 0 0.031000001 1.2 0.031000138 1.2 0.031000139 0
+ 0.041 0 0.041000001 1.2 0.041000138 1.2 0.041000139 0
+ 0.051 0 0.051000001 1.2 0.051000138 1.2 0.051000139 0
+ 0.061 0 0.061000001 1.2 0.061000138 1.2 0.061000139 0
+ 0.071 0 0.071000001 1.2 0.071000138 1.2 0.071000139 0
+ 0.081 0 0.081000001 1.2 0.081000138 1.2 0.081000139 0
+ 0.091 0 0.091000001 1.2 0.091000138 1.2 0.091000139 0
+ 0.101 0 0.101000001 1.2 0.101000138 1.2 0.101000139 0
+ 0.111 0 0.111000001 1.2 0.111000138 1.2 0.111000139 0
+ 0.121 0 0.121000001 1.2 0.121000138 1.2 0.121000139 0
+ 0.131 0 0.131000001 1.2 0.131000138 1.2 0.131000139 0
+ 0.141 0 0.141000001 1.2 0.141000138 1.2 0.141000139 0
+ 0.151 0 0.151000001 1.2 0.151000138 1.2 0.151000139 0
+ 0.161 0 0.161000001 1.2 0.161000138 1.2 0.161000139 0
+ 0.171 0 0.171000001 1.2 0.171000138 1.2 0.171000139 0
+ 0.181 0 0.181000001 1.2 0.181000138 1.2 0.181000139 0
+ 0.191 0 0.191000001 1.2 0.191000138 1.2 0.191000139 0)

.control
set num_threads=1
* 20 us steps move the time constant by under 0.5% against 5 us (tt and tt_hot)
tran 20u 235m 0 20u

* ln of the output at 21 points from 1 ms to 41 ms after the last pulse, and a straight line through them
let points = 21
let times = vector(points)
let logs = vector(points)
let k = 0
while k < points
  let at = 192m + 1m + k * 2m
  meas tran sample find i(vout) at=$&at
  let times[k] = at
  let logs[k] = ln(sample)
  let k = k + 1
end
let tmean = mean(times)
let lmean = mean(logs)
let slope = mean((times - tmean) * (logs - lmean)) / mean((times - tmean) * (times - tmean))
let tau_ms = -1e3 / slope
let misfit = logs - lmean - slope * (times - tmean)
let fit_residual_pct = 100 * sqrt(mean(misfit * misfit))
meas tran peak max i(vout) from=191m to=192m
let peak_na = peak * 1e9
* The last pulse's jump in the slow part of the output, from the output just before it to the
* fitted line at its start: with the output settled at 100 Hz, the slow part's mean over a period
* is this jump times tau over the period. The peak holds a fast part besides, which the fitted
* line leaves out.
meas tran before find i(vout) at=190.99m
let jump_na = (exp(lmean + slope * (191m - tmean)) - before) * 1e9
print tau_ms fit_residual_pct peak_na jump_na
.endc
.end
