* a current and a voltage trrandom source of one sample time: the current one stops after its first sample
.options seed=1
I1 0 a dc 0 trrandom(2 10u 0 1 0)
R1 a 0 1
V2 b 0 dc 0 trrandom(2 10u 0 1 0)
R2 b 0 1
.control
set num_threads=1
tran 10u 5m
let last = length(v(a)) - 1
let current_steps = v(a)[1,last] - v(a)[0,last - 1]
let voltage_steps = v(b)[1,last] - v(b)[0,last - 1]
let current_changes = mean(current_steps ne 0) * last
let voltage_changes = mean(voltage_steps ne 0) * last
print current_changes voltage_changes
.endc
.end
