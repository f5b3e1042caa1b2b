* an exponential without limiting, which direct Newton can't solve, so ngspice steps gmin
V1 a 0 5
R1 a b 1
B1 b 0 I = 1e-14 * exp(v(b) / 0.025)

.control
op
echo islora_solve stepped op
rusage totiter
.endc
.end
