* quiescent: supply current at rest, and the neuron's margin against firing with no input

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

* the membrane starts at rest, charged to vdd, with the refractory node released
.ic v(xdut.vmem)={vdd} v(xdut.rn)={vdd}

* A switch holds vmem for the DC figures and lets it go 10 us into each transient. Its
* 1e18 ohm off state leaks about a femtoampere.
Vhold hold 0 dc {vdd}
Shold hold xdut.vmem ctl 0 hold_switch
Vctl ctl 0 pwl(0 1 10u 1 11u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18
* gear integration keeps the fast spike edges on a slow ramp from ringing
.option method=gear

.control
set num_threads=1
* rest: vmem starts at vdd and settles there, with the leak feeding the off-currents
tran 1u 5m
meas tran idd_rest avg i(vdd) from=3m to=5m
meas tran supply find v(vdd) at=5m
let idd_na = -1e9 * idd_rest
set idd = "$&idd_na"
set top = "$&supply"

* switching point of the first inverter at this corner
dc Vhold 0 $top 1m
meas dc vsw when v(xdut.xspike.a)=v(half)
let vstart = vsw + 0.1
let vsw_mv = 1000 * vsw
set start = "$&vstart"
set switching = "$&vsw_mv"

* the net current that the cell drives up into vmem, held 100 mV above the switching point
alter Vhold dc = $start
op
let inet = 1e12 * i(vhold)
set net = "$&inet"

* released from there, it must climb back to vdd without a spike
* vmem climbs slowly at rest, and 10 us steps read the same count, rise and current as 2 us
* steps on the extracted neuron, in a third of the time
tran 10u 50m
let above = v(spike) gt v(half)
let points = length(above)
let rises = above[1,points-1] - above[0,points-2]
let edges = rises gt 0
let count = mean(edges) * length(edges)
set spikes = "$&count"
meas tran vend find v(xdut.vmem) at=50m
meas tran idd_start avg i(vdd) from=0 to=50m
let rise = 1000 * (vend - $start)
let iddr = -1e9 * idd_start
set climb = "$&rise"
set raised = "$&iddr"

let idd_na = $idd
let vsw_mv = $switching
let net_current_pa = $net
let spike_count = $spikes
let vmem_rise_mv = $climb
let idd_raised_na = $raised
print idd_na vsw_mv net_current_pa spike_count vmem_rise_mv idd_raised_na
.endc
.end
