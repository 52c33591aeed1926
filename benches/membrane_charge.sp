* membrane: charge of the membrane capacitor between 0.34 V, the switching point at tt, and 1.2 V

Xdut vmem 0 lif_membrane

* a slow ramp, so the current is C(V) dV/dt and its integral is the charge
Vramp vmem 0 pwl(0 0.34 1m 1.2)

.control
set num_threads=1
tran 1u 1m
meas tran q integ i(vramp) from=0 to=1m
let charge_pc = -q * 1e12
let c_avg_pf = charge_pc / 0.86
print charge_pc c_avg_pf
.endc
.end
