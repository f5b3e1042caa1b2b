* the same exponential with gmin stepping turned off, so ngspice steps the sources
V1 a 0 5
R1 a b 1
B1 b 0 I = 1e-14 * exp(v(b) / 0.025)
.option gminsteps=0

.control
op
echo islora_solve stepped op
rusage totiter
.endc
.end
