* Two-pole linear stand-in for isl_opamp, for the loop bench's own tests
* Its gain is gm1 r1 a2, with the first pole at 1 / (2 pi r1 c1) and the second set by rout and the load at OUT.
.subckt isl_opamp INP INN OUT VDD VSS IBIAS gm1=300e-6 r1=1e6 c1=71.6e-12 a2=30 rout=500
Rbias IBIAS VSS 100e3
Emid mid VSS VDD VSS 0.5
G1 mid first INP INN {gm1}
R1 first mid {r1}
C1 first mid {c1}
E2 second mid first mid {a2}
Rout second OUT {rout}
* nc stands for the real op-amp's Rc/Cc node, which the swing bench guards; it sits at mid
Rnc nc mid 1k
.ends isl_opamp
