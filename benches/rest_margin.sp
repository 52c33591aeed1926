* rest margin: net current into vmem held 100 mV above the switching point, with no input

Xdut vdd 0 iin spike vlk vrf vsp lif_neuron
Cload spike 0 50f
Iin 0 iin dc 0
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

* vmem is held through the quiescent bench's switch, left on, so the two benches solve the
* same circuit
Vhold hold 0 dc {vdd}
Shold hold xdut.vmem ctl 0 hold_switch
Vctl ctl 0 dc 1
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18
.csparam top={vdd}

* The default gmin of 1 pS passes 1.2 pA at 1.2 V, as much as the off-currents that the net
* current is made of, so it is set a thousand times lower. abstol goes down with it, because at
* its default of 1 pA the operating point stopped up to 0.2 pA off.
.option gmin=1e-15 abstol=1e-15

.control
set num_threads=1
* switching point of the first inverter at this corner
* A 10 mV sweep finds the crossing, and a 1 mV sweep over 20 mV around it reads it on the
* quiescent bench's grid, in an eighth of that bench's points.
dc Vhold 0 $&top 10m
meas dc near when v(xdut.xspike.a)=v(half)
let lower = 0.001 * floor(1000 * near) - 0.01
let upper = lower + 0.02
set from = "$&lower"
set to = "$&upper"
dc Vhold $from $to 1m
meas dc vsw when v(xdut.xspike.a)=v(half)
let vstart = vsw + 0.1
let vsw_mv = 1000 * vsw
set start = "$&vstart"
set switching = "$&vsw_mv"

* net current up into vmem, held 100 mV above it
alter Vhold dc = $start
op
let inet = 1e12 * i(vhold)
set net = "$&inet"

let vsw_mv = $switching
let net_current_pa = $net
print vsw_mv net_current_pa
.endc
.end
