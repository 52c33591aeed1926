* transfer: firing rate from 100 pA to 10 nA input, with its span and monotonicity

.param iin=1n
Xdut vdd 0 iin spike vlk vrf vsp lif_neuron
Cload spike 0 50f
Iin 0 iin dc {iin}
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

* Each level is stepped at most an 8,000th of its run, which keeps the span within 0.2% of
* steps of 1 us on the extracted neuron in less than half the time.
* Each level runs for 8 pC over its current, five periods of a 1.6 pC membrane, so that
* it holds the four spikes of three intervals at the slowest corner. A level with fewer
* fails its fourth measure, and with it the span.
.control
set num_threads=1
alterparam iin = 100p
reset
let tstop = 8e-12 / 100p
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_100p = "$&rate"
alterparam iin = 200p
reset
let tstop = 8e-12 / 200p
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_200p = "$&rate"
alterparam iin = 500p
reset
let tstop = 8e-12 / 500p
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_500p = "$&rate"
alterparam iin = 1n
reset
let tstop = 8e-12 / 1n
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_1n = "$&rate"
alterparam iin = 2n
reset
let tstop = 8e-12 / 2n
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_2n = "$&rate"
alterparam iin = 5n
reset
let tstop = 8e-12 / 5n
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_5n = "$&rate"
alterparam iin = 10n
reset
let tstop = 8e-12 / 10n
let tstep = tstop / 8000
tran $&tstep $&tstop
meas tran t1 when v(spike)=v(half) rise=1
meas tran t4 when v(spike)=v(half) rise=4
let rate = 3 / (t4 - t1)
set rate_10n = "$&rate"

let rate_100p_hz = $rate_100p
let rate_200p_hz = $rate_200p
let rate_500p_hz = $rate_500p
let rate_1n_hz = $rate_1n
let rate_2n_hz = $rate_2n
let rate_5n_hz = $rate_5n
let rate_10n_hz = $rate_10n
let rate_span = rate_10n_hz / rate_100p_hz
let monotonic = (rate_200p_hz gt rate_100p_hz) * (rate_500p_hz gt rate_200p_hz) * (rate_1n_hz gt rate_500p_hz) * (rate_2n_hz gt rate_1n_hz) * (rate_5n_hz gt rate_2n_hz) * (rate_10n_hz gt rate_5n_hz)
print rate_100p_hz rate_200p_hz rate_500p_hz rate_1n_hz rate_2n_hz rate_5n_hz rate_10n_hz rate_span monotonic
.endc
.end
