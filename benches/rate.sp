* rate: firing rate of the neuron at 1 nA input

Xdut vdd 0 iin spike vlk vrf vsp lif_neuron
Cload spike 0 50f
Iin 0 iin dc 1n
Ehalf half 0 vdd 0 0.5

Vdd vdd 0 dc {vdd}

* bias branches run from a supply of their own, so vdd carries the cell's current alone
Vbias vbias 0 dc {vdd}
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

* The membrane starts at rest, charged to vdd, with the refractory node released. The runs
* solve an operating point from it (no uic), because under wire resistance .ic reaches the
* other pieces of vmem only that way.
.ic v(xdut.vmem)={vdd} v(xdut.rn)={vdd}
* gear integration keeps the fast spike edges on a slow ramp from ringing. With ngspice's
* default trtol of 7 the intervals at tt_cold on the extracted neuron read 1084 us to 1105 us,
* 0.8% long, against 1077.5 us with trtol=1 and 1076.0 us at a 0.5 us step.
.option method=gear trtol=1

.control
set num_threads=1
* The step bounds ngspice's largest step. 2 us gives the rate within 0.01% of a run at 1 us
* on the extracted neuron, in two thirds of the time.
tran 2u 6m
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate_hz = 3 / (t4 - t1)
print rate_hz
* the reset level, which the mismatch samples carry
meas tran t2 when v(spike)=v(half) rise=2
meas tran t3 when v(spike)=v(half) rise=3
meas tran top max v(xdut.vmem) from=t2 to=t3
let reset_level_mv = 1000 * top
print reset_level_mv
.endc
.end
