* leak: leak current at mid-swing and at the switching point

Xdut vdd vlk vmem lif_leak

Vdd vdd 0 dc {vdd}

* vlk from a diode-connected copy of the leak's series stack, fed by a 48 pA reference
Xbias1 b1 vlk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xbias2 b2 vlk b1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xbias3 b3 vlk b2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xbias4 b4 vlk b3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xbias5 b5 vlk b4 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xbias6 vlk vlk b5 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Iref vlk 0 dc 48p

Vmem vmem 0 dc 0.9

.control
set num_threads=1
op
let ileak_pa = 1e12 * i(vmem)
print ileak_pa
alter vmem dc = 0.6
op
let ileak_low_pa = 1e12 * i(vmem)
print ileak_low_pa
.endc
.end
