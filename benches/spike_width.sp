* spike_width: width of the spike at half supply into 50 fF, at 100 pA and at 10 nA

.param iin=100p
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

* The membrane starts at 0.5 V, above the switching point at every corner, to reach the
* first spike sooner. The runs solve an operating point from it (no uic), because under wire
* resistance .ic reaches the other pieces of vmem only that way.
.ic v(xdut.vmem)=0.5 v(xdut.rn)={vdd}
* Gear integration keeps the fast spike edges on a slow ramp from ringing, and the tighter
* truncation error places the edges of a 200 ns pulse to within about 4% of a run at 20 ns
* steps, where the default misplaced them by up to 30% at tt_hot.
.option method=gear trtol=1

.control
set num_threads=1
tran 1u 6m
meas tran up when v(spike)=v(half) rise=1
meas tran down when v(spike)=v(half) fall=1
let low = 1e9 * (down - up)
set low = "$&low"

alterparam iin = 10n
reset
tran 0.2u 0.2m
meas tran up when v(spike)=v(half) rise=1
meas tran down when v(spike)=v(half) fall=1
let high = 1e9 * (down - up)
set high = "$&high"

let width_100p_ns = $low
let width_10n_ns = $high
let width_min_ns = min(width_100p_ns, width_10n_ns)
let width_max_ns = max(width_100p_ns, width_10n_ns)
print width_100p_ns width_10n_ns width_min_ns width_max_ns
.endc
.end
