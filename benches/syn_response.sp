* syn_response: mean output at 10, 20, 50 and 100 Hz with pulses of 137 ns, the neuron's narrowest spike, and its linearity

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
* The rates follow each other in one run: 100 Hz from 1 ms, 50 Hz from 181 ms, 20 Hz from 361 ms and
* 10 Hz from 561 ms. Each settles for at least 80 ms (five time constants) in whole periods and is
* then averaged over 100 ms of whole periods. The pulses are written out one by one, because a
* PULSE source, or a PWL that repeats, lost whole pulses here under a bounded step.
* the train below is written by python3 benches/pulse_train.py response --width 137e-9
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
+ 0.201 0 0.201000001 1.2 0.201000138 1.2 0.201000139 0
+ 0.221 0 0.221000001 1.2 0.221000138 1.2 0.221000139 0
+ 0.241 0 0.241000001 1.2 0.241000138 1.2 0.241000139 0
+ 0.261 0 0.261000001 1.2 0.261000138 1.2 0.261000139 0
+ 0.281 0 0.281000001 1.2 0.281000138 1.2 0.281000139 0
+ 0.301 0 0.301000001 1.2 0.301000138 1.2 0.301000139 0
+ 0.321 0 0.321000001 1.2 0.321000138 1.2 0.321000139 0
+ 0.341 0 0.341000001 1.2 0.341000138 1.2 0.341000139 0
+ 0.361 0 0.361000001 1.2 0.361000138 1.2 0.361000139 0
+ 0.411 0 0.411000001 1.2 0.411000138 1.2 0.411000139 0
+ 0.461 0 0.461000001 1.2 0.461000138 1.2 0.461000139 0
+ 0.511 0 0.511000001 1.2 0.511000138 1.2 0.511000139 0
+ 0.561 0 0.561000001 1.2 0.561000138 1.2 0.561000139 0
+ 0.661 0 0.661000001 1.2 0.661000138 1.2 0.661000139 0)

.control
set num_threads=1
* Steps of up to 50 us move the means and the linearity by under 0.5% against 20 us (tt and
* tt_hot, both widths) and halve the run, since every pulse edge is a breakpoint anyway
tran 20u 762m 0 50u

* The pulses in each window are counted, and a window with a wrong count fails its measure,
* because a lost pulse reads as a lower mean. The integral of pre reads up to 0.4 of a pulse
* high here, so a count within half a pulse passes.
meas tran charge_100 integ v(pre) from=0.080999 to=0.180999
let counted = charge_100 / (1.2 * (137n + 1n))
if abs(counted - 10) > 0.5
  echo "pulse count $&counted at 100 Hz where 10 were sent"
  meas tran pulse_count_wrong when v(pre)=5
  let mean_100 = pulse_count_wrong
else
  meas tran mean_100 avg i(vout) from=0.080999 to=0.180999
end
meas tran charge_50 integ v(pre) from=0.260999 to=0.360999
let counted = charge_50 / (1.2 * (137n + 1n))
if abs(counted - 5) > 0.5
  echo "pulse count $&counted at 50 Hz where 5 were sent"
  meas tran pulse_count_wrong when v(pre)=5
  let mean_50 = pulse_count_wrong
else
  meas tran mean_50 avg i(vout) from=0.260999 to=0.360999
end
meas tran charge_20 integ v(pre) from=0.460999 to=0.560999
let counted = charge_20 / (1.2 * (137n + 1n))
if abs(counted - 2) > 0.5
  echo "pulse count $&counted at 20 Hz where 2 were sent"
  meas tran pulse_count_wrong when v(pre)=5
  let mean_20 = pulse_count_wrong
else
  meas tran mean_20 avg i(vout) from=0.460999 to=0.560999
end
meas tran charge_10 integ v(pre) from=0.660999 to=0.760999
let counted = charge_10 / (1.2 * (137n + 1n))
if abs(counted - 1) > 0.5
  echo "pulse count $&counted at 10 Hz where 1 were sent"
  meas tran pulse_count_wrong when v(pre)=5
  let mean_10 = pulse_count_wrong
else
  meas tran mean_10 avg i(vout) from=0.660999 to=0.760999
end

let iout_na = mean_100 * 1e9
let deviation = vector(3)
let deviation[0] = abs(mean_10 / (0.1 * mean_100) - 1)
let deviation[1] = abs(mean_20 / (0.2 * mean_100) - 1)
let deviation[2] = abs(mean_50 / (0.5 * mean_100) - 1)
let linearity_pct = 100 * vecmax(deviation)
let excess_10hz_pct = 100 * (mean_10 / (0.1 * mean_100) - 1)
let iout_10hz_na = mean_10 * 1e9
let iout_20hz_na = mean_20 * 1e9
let iout_50hz_na = mean_50 * 1e9
print iout_na linearity_pct excess_10hz_pct iout_10hz_na iout_20hz_na iout_50hz_na
.endc
.end
