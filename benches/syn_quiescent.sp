* syn_quiescent: supply current and idle output of the synapse with no pulses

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
Vpre pre 0 dc 0

.control
set num_threads=1
op
let idd_na = -i(vdd) * 1e9
let idle_pa = i(vout) * 1e12
* vsyn's rest level under vdd: the time-constant device holds vsyn up against the leakage out of
* it, and drops UT ln(I_tau / (I_tau - I_leak)) across itself to carry it
let vsyn_drop_mv = (v(vdd) - v(xdut.vsyn)) * 1e3
print idd_na idle_pa vsyn_drop_mv
.endc
.end
