* switching_point: vmem at which the starved first inverter's output passes half supply

Xspike vdd 0 vmem vsp vdd spike spike_generator
Cload spike 0 50f
Vmem vmem 0 dc 0
Ehalf half 0 vdd 0 0.5

Vdd vdd 0 dc {vdd}

* vsp: diode copy of the starving pfet, fed by 5 nA, from a supply of its own
Vbias vbias 0 dc {vdd}
Xspd vsp vsp vbias vbias sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
Isp vsp 0 dc 5n

.control
set num_threads=1
* the sweep runs to 1.2 V, the supply of every corner
dc Vmem 0 1.2 0.001
meas dc switching when v(xspike.a)=v(half) fall=1
let switching_mv = 1000 * switching
print switching_mv
.endc
.end
