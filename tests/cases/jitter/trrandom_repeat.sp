* trrandom under a fixed seed: held Gaussian samples into 1 kOhm, the same at every run
.options seed=7
I1 0 n dc 0 trrandom(2 1u 0 1n 0)
R1 n 0 1k
.control
set num_threads=1
tran 1u 1m
let rms = sqrt(mean(v(n) * v(n)))
print rms
.endc
.end
