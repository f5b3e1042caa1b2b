* an operating point, a reset and two more operating points
V1 a 0 1.8
R1 a b 10k
D1 b 0 dmod
.model dmod d is=1e-14

.control
op
echo islora_solve first op
rusage totiter
reset
op
echo islora_solve second op
rusage totiter
op
echo islora_solve third op
rusage totiter
.endc
.end
