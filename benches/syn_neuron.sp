* syn_neuron: a 100 Hz train of 137 ns pulses through the synapse into the neuron's schematic at tt,
* beside a second neuron fed the synapse's mean output as a steady current

Xsyn vdd 0 pre vw vthr vtau out dpi_synapse

* the synapse's output is the neuron's input
Vout out iin dc 0
Xdut vdd 0 iin spike vlk vrf vsp lif_neuron
Cload spike 0 50f
Ehalf half 0 vdd 0 0.5

* the same neuron on a steady input, set to the synapse's mean after the first run
.param isteady=0
Xref vdd 0 iref spikeref vlk vrf vsp lif_neuron
Cref spikeref 0 50f
Iref 0 iref dc {isteady}

* the neuron's cells, which this configuration does not sign off
.include $ROOT/build/netlist/lif_mirror.spice
.include $ROOT/build/netlist/lif_membrane.spice
.include $ROOT/build/netlist/lif_leak.spice
.include $ROOT/build/netlist/spike_generator.spice
.include $ROOT/build/netlist/reset_refractory.spice
.include $ROOT/build/netlist/lif_neuron.spice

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
* the neuron's bias branches, as in its own benches
* vsp: diode copy of the starving pfet, fed by 5 nA
Xspd vsp vsp vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
Isp vsp 0 dc 5n
* vrf: diode copy of the refractory source, fed by 1 nA
Xrfd vrf vrf vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
Irf vrf 0 dc 1n
* vlk: diode copy of the leak's series stack, fed by 48 pA
Xlk1 k1 vlk vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk2 k2 vlk k1 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk3 k3 vlk k2 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk4 k4 vlk k3 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk5 k5 vlk k4 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk6 vlk vlk k5 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Ilk vlk 0 dc 48p

.ic v(xdut.vmem)={vdd} v(xdut.rn)={vdd} v(xref.vmem)={vdd} v(xref.rn)={vdd}
.option gmin=1e-15 method=gear

* thirty pulses from 1 ms; the last 200 ms are measured
* the train below is written by python3 benches/pulse_train.py burst --count 30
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
+ 0.191 0 0.191000001 1.2 0.191000138 1.2 0.191000139 0
+ 0.201 0 0.201000001 1.2 0.201000138 1.2 0.201000139 0
+ 0.211 0 0.211000001 1.2 0.211000138 1.2 0.211000139 0
+ 0.221 0 0.221000001 1.2 0.221000138 1.2 0.221000139 0
+ 0.231 0 0.231000001 1.2 0.231000138 1.2 0.231000139 0
+ 0.241 0 0.241000001 1.2 0.241000138 1.2 0.241000139 0
+ 0.251 0 0.251000001 1.2 0.251000138 1.2 0.251000139 0
+ 0.261 0 0.261000001 1.2 0.261000138 1.2 0.261000139 0
+ 0.271 0 0.271000001 1.2 0.271000138 1.2 0.271000139 0
+ 0.281 0 0.281000001 1.2 0.281000138 1.2 0.281000139 0
+ 0.291 0 0.291000001 1.2 0.291000138 1.2 0.291000139 0)

.control
set num_threads=1
* the neuron's spikes want steps of 2 us, as in its rate bench
tran 2u 301m 0 2u
meas tran charge integ v(pre) from=100.999m to=300.999m
let counted = charge / (1.2 * 138n)
if abs(counted - 20) > 0.5
  echo "pulse count $&counted where 20 were sent"
  meas tran pulse_count_wrong when v(pre)=5
  let iin_mean = pulse_count_wrong
else
  meas tran iin_mean avg i(vout) from=100.999m to=300.999m
end

* spikes counted as rising crossings of half supply inside the window
let inside = (time gt 100.999m) * (time lt 300.999m)
let high = (v(spike) gt 0.6) * inside
let points = length(high)
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let spikes = mean(rising) * (points - 1)
let rate_pair_hz = spikes / 200m
let iin_na = iin_mean * 1e9
set rate_pair = "$&rate_pair_hz"
set mean_na = "$&iin_na"

* the steady input at the same mean, measured over the same window; a new run starts a new plot,
* so the first run's figures are carried over as strings
alterparam isteady = $&iin_mean
reset
tran 2u 301m 0 2u
let inside = (time gt 100.999m) * (time lt 300.999m)
let high = (v(spikeref) gt 0.6) * inside
let points = length(high)
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let rate_steady_hz = mean(rising) * (points - 1) / 200m
let rate_pair_hz = $rate_pair
let iin_na = $mean_na
let rate_ratio = rate_pair_hz / rate_steady_hz
print iin_na rate_pair_hz rate_steady_hz rate_ratio
.endc
.end
