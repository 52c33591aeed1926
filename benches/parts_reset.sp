* parts_reset: highest point of vmem between spikes at 1 nA, on the five parts wired as the top cell

Xmirror iin vmem 0 lif_mirror
Xmembrane vmem 0 lif_membrane
Xleak vdd vlk vmem lif_leak
Xspike vdd 0 vmem vsp rn spike spike_generator
Xreset vdd 0 vmem vrf spike rn reset_refractory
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

* the membrane starts at rest, charged to vdd, with the refractory node released
.ic v(vmem)={vdd} v(rn)={vdd}
.option method=gear

.control
set num_threads=1
tran 1u 4m uic
meas tran t2 when v(spike)=v(half) rise=2
meas tran t3 when v(spike)=v(half) rise=3
* the interval after the second spike, where the refractory node starts from its steady state
meas tran top max v(vmem) from=t2 to=t3
let reset_level_mv = 1000 * top
print reset_level_mv
.endc
.end
