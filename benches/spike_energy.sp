* spike_energy: energy drawn from vdd per spike while the neuron fires at 1 kHz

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
* gear integration keeps the fast spike edges on a slow ramp from ringing
.option method=gear

.control
set num_threads=1
* Steps of at most 2 us keep the energy within 0.3% of steps of 1 us on the extracted neuron.
* The rate is close to proportional to the input, so four steps of input times
* 1 kHz over the rate bring it within 2% of 1 kHz.
let drive = 1n
set drive = "$&drive"
repeat 4
  alterparam iin = $drive
  reset
  tran 2u 6m
  meas tran t1 when v(spike)=v(half) rise=1
  meas tran t4 when v(spike)=v(half) rise=4
  let next = $drive * 1000 * (t4 - t1) / 3
  set drive = "$&next"
end

* energy from the first to the eleventh spike, ten periods in all
alterparam iin = $drive
reset
tran 2u 14m
meas tran t1 when v(spike)=v(half) rise=1
meas tran t11 when v(spike)=v(half) rise=11
meas tran charge integ i(vdd) from=t1 to=t11
meas tran supply find v(vdd) at=t1
let energy_pj = -1e12 * charge * supply / 10
let rate_hz = 10 / (t11 - t1)
let iin_na = 1e9 * $drive
print rate_hz iin_na
* an energy measured away from 1 kHz is not printed, so its row fails
if abs(rate_hz - 1000) le 20
  print energy_pj
else
  echo spike_energy: the input search ended more than 2% from 1 kHz
end
.endc
.end
