* jitter: interspike-interval spread of the neuron at 1 nA, with device noise
* python -m domlet.jitter writes the run's deck from this one, with the models, the cells and
* the corner's section of benches/jitter_sources.lib ahead of it.

Xdut vdd 0 iin spike vlk vrf vsp lif_neuron
Cload spike 0 50f
Iin 0 iin dc 1n
Ehalf half 0 vdd 0 0.5

Vdd vdd 0 dc {vdd}

* bias branches run from a supply of their own, as in the rate bench
Vbias vbias 0 dc {vdd}
Xspd vsp vsp vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
Isp vsp 0 dc 5n
Xrfd vrf vrf vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
Irf vrf 0 dc 1n
Xlk1 k1 vlk vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk2 k2 vlk k1 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk3 k3 vlk k2 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk4 k4 vlk k3 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk5 k5 vlk k4 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xlk6 vlk vlk k5 vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Ilk vlk 0 dc 48p

* device noise, a current source across each device whose noise reaches vmem
.param flicker=1
Xnoise_mirror_input iin 0 noise_mirror_input flicker={flicker}
Xnoise_mirror_output xdut.vmem 0 noise_mirror_output flicker={flicker}
Xnoise_leak vdd xdut.vmem noise_leak flicker={flicker}
Xnoise_inverter xdut.xspike.a 0 noise_inverter flicker={flicker}
Xsample_check sample noise_sample_check

.ic v(xdut.vmem)={vdd} v(xdut.rn)={vdd}
* gear keeps the spike edges from ringing; trtol=1 brings the intervals' spread with no
* noise from 0.024% to 0.005% at tt on the extracted neuron, at no cost in time
.option method=gear trtol=1

.control
set num_threads=1
tran 2u 130m
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata jitter.txt v(spike) v(sample)
* the runner finds every spike in jitter.txt, and must find this last one where ngspice does
meas tran last when v(spike)=v(half) rise=last
let last_spike = last
print last_spike
.endc
.end
