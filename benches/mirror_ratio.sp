* mirror_ratio: output over input current of the input mirror at 1 nA

Xdut iin vmem 0 lif_mirror

Iin 0 iin dc 1n
Vhold vmem 0 dc 0.9

.control
set num_threads=1
op
let ratio = -i(vhold) / 1e-9
let vdiode_mv = 1000 * v(iin)
print ratio vdiode_mv
.endc
.end
