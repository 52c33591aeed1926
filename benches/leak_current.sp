* leak: leak current at mid-swing and at the switching point

Xdut vdd vlk vmem lif_leak

Vdd vdd 0 dc {vdd}

* vlk from a diode-connected pfet of the leak's own size, fed by a 40 pA reference
Xbias vlk vlk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8
Iref vlk 0 dc 40p

Vmem vmem 0 dc 0.9

.control
op
let ileak_pa = 1e12 * i(vmem)
print ileak_pa
alter vmem dc = 0.6
op
let ileak_low_pa = 1e12 * i(vmem)
print ileak_low_pa
.endc
.end
