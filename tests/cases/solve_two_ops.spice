* two operating points and a transient, each followed by its solve marker
V1 a 0 1.8
R1 a b 10k
D1 b 0 dmod
C1 b 0 1n
.model dmod d is=1e-14

.control
op
echo islora_solve first op
rusage totiter
alter v1 dc = 1.2
op
echo islora_solve second op
rusage totiter
tran 1u 20u
echo islora_solve ramp tran
rusage totiter
.endc
.end
