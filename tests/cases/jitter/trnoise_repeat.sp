* trnoise under a fixed seed: white noise into 1 kOhm, whose rms differs from run to run
.options seed=7
I1 0 n dc 0 trnoise(1n 1u 0 0)
R1 n 0 1k
.control
set num_threads=1
tran 1u 1m
let rms = sqrt(mean(v(n) * v(n)))
print rms
.endc
.end
