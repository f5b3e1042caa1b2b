* a nodeset on a net that the circuit does not have
V1 a 0 1.8
R1 a b 10k
R2 b 0 10k
.nodeset v(nosuchnet)=1 v(b)=0.9

.control
op
echo islora_solve missing op
rusage totiter
.endc
.end
