* Behavioural stand-in for isl_integrator, for the tests of the carry and startup benches
* D[11:8] = k sends units 0 to k-1 to the output and unit k into the ladder, which passes D[7:0]/256 of it.
* The unit weights (nominal 1) and the ladder's bit weights (nominal 2^i) can be moved to plant a carry error.
* An error current ierror enters X and is copied with the signal, and the trim DAC adds trim_lsb per step from 32.
* offset is a further shift of VOUT that the copies do not scale. X follows VCM with x_offset, x_slope and x_bow.
* The inner nets that the startup and carry benches guard exist as xcsdn.* and xopamp.nc, held at guard_level (0 V).
.subckt isl_integrator VDD VSS VIN VOUT VCM DUMP LREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CMP
+ r=250e3 c=30e-12 rf=1e6 offset=0 ierror=0 trim_lsb=3.5e-9
+ x_offset=0 x_slope=0 x_bow=0 x_tau=1e-6 guard_level=0
+ unit0=1 unit1=1 unit2=1 unit3=1 unit4=1 unit5=1 unit6=1 unit7=1
+ unit8=1 unit9=1 unit10=1 unit11=1 unit12=1 unit13=1 unit14=1 unit15=1
+ ladder0=1 ladder1=2 ladder2=4 ladder3=8 ladder4=16 ladder5=32 ladder6=64 ladder7=128
Rbias IBIAS VSS 100e3
Xcsdn VSS standin_csdn_nets level={guard_level}
Xopamp VSS standin_opamp_nets level={guard_level}
Rdump DUMP VSS 1e9
Rlref LREF VSS 1e9

* code bits as logic levels
Bbit0 bit0 VSS V = v(D0, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit1 bit1 VSS V = v(D1, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit2 bit2 VSS V = v(D2, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit3 bit3 VSS V = v(D3, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit4 bit4 VSS V = v(D4, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit5 bit5 VSS V = v(D5, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit6 bit6 VSS V = v(D6, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit7 bit7 VSS V = v(D7, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit8 bit8 VSS V = v(D8, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit9 bit9 VSS V = v(D9, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit10 bit10 VSS V = v(D10, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bbit11 bit11 VSS V = v(D11, VSS) > v(VDD, VSS) / 2 ? 1 : 0

* pointer, ladder and the share of the input current that reaches the output
Bpointer pointer VSS V = v(bit8) + 2 * v(bit9) + 4 * v(bit10) + 8 * v(bit11)
Bladder ladder VSS V = 0
+ + v(bit0) * {ladder0}
+ + v(bit1) * {ladder1}
+ + v(bit2) * {ladder2}
+ + v(bit3) * {ladder3}
+ + v(bit4) * {ladder4}
+ + v(bit5) * {ladder5}
+ + v(bit6) * {ladder6}
+ + v(bit7) * {ladder7}
Bweight weight VSS V = 0
+ + {unit0} * ((v(pointer) > 0.5) + (abs(v(pointer) - 0) < 0.5) * v(ladder) / 256)
+ + {unit1} * ((v(pointer) > 1.5) + (abs(v(pointer) - 1) < 0.5) * v(ladder) / 256)
+ + {unit2} * ((v(pointer) > 2.5) + (abs(v(pointer) - 2) < 0.5) * v(ladder) / 256)
+ + {unit3} * ((v(pointer) > 3.5) + (abs(v(pointer) - 3) < 0.5) * v(ladder) / 256)
+ + {unit4} * ((v(pointer) > 4.5) + (abs(v(pointer) - 4) < 0.5) * v(ladder) / 256)
+ + {unit5} * ((v(pointer) > 5.5) + (abs(v(pointer) - 5) < 0.5) * v(ladder) / 256)
+ + {unit6} * ((v(pointer) > 6.5) + (abs(v(pointer) - 6) < 0.5) * v(ladder) / 256)
+ + {unit7} * ((v(pointer) > 7.5) + (abs(v(pointer) - 7) < 0.5) * v(ladder) / 256)
+ + {unit8} * ((v(pointer) > 8.5) + (abs(v(pointer) - 8) < 0.5) * v(ladder) / 256)
+ + {unit9} * ((v(pointer) > 9.5) + (abs(v(pointer) - 9) < 0.5) * v(ladder) / 256)
+ + {unit10} * ((v(pointer) > 10.5) + (abs(v(pointer) - 10) < 0.5) * v(ladder) / 256)
+ + {unit11} * ((v(pointer) > 11.5) + (abs(v(pointer) - 11) < 0.5) * v(ladder) / 256)
+ + {unit12} * ((v(pointer) > 12.5) + (abs(v(pointer) - 12) < 0.5) * v(ladder) / 256)
+ + {unit13} * ((v(pointer) > 13.5) + (abs(v(pointer) - 13) < 0.5) * v(ladder) / 256)
+ + {unit14} * ((v(pointer) > 14.5) + (abs(v(pointer) - 14) < 0.5) * v(ladder) / 256)
+ + {unit15} * ((v(pointer) > 15.5) + (abs(v(pointer) - 15) < 0.5) * v(ladder) / 256)

* trim code, comparator and X
Btrim trim VSS V = 0
+ + (v(TRIM0, VSS) > v(VDD, VSS) / 2 ? 1 : 0)
+ + (v(TRIM1, VSS) > v(VDD, VSS) / 2 ? 2 : 0)
+ + (v(TRIM2, VSS) > v(VDD, VSS) / 2 ? 4 : 0)
+ + (v(TRIM3, VSS) > v(VDD, VSS) / 2 ? 8 : 0)
+ + (v(TRIM4, VSS) > v(VDD, VSS) / 2 ? 16 : 0)
+ + (v(TRIM5, VSS) > v(VDD, VSS) / 2 ? 32 : 0)
Bcmp CMP VSS V = v(CAL, VSS) > v(VDD, VSS) / 2 && v(VOUT) > v(VCM) ? v(VDD, VSS) : 0
Bx xdrive VSS V = v(VCM, VSS) + {x_offset} + {x_slope} * (v(VIN) - v(VCM)) + {x_bow} * (v(VIN) - v(VCM))^2
Rx xdrive x 1e3
Cx x VSS {x_tau / 1e3}

* non-inverting integrator around VCM
Ecm cm VSS VCM VSS 1
Bin cm integral I = ((v(VIN) - v(VCM)) / {r} + {ierror} + {trim_lsb} * (v(trim) - 32)) * v(weight)
Cint integral cm {c}
Rint integral cm {rf}
Bout VOUT VSS V = v(integral) + {offset}
.ends isl_integrator

.subckt standin_csdn_nets VSS level=0
Vxd xd VSS {level}
Vez ez VSS {level}
Vsxn sxn VSS {level}
Vsxp sxp VSS {level}
Vspref spref VSS {level}
Vsp0 sp0 VSS {level}
Vsn0 sn0 VSS {level}
Vsp1 sp1 VSS {level}
Vsn1 sn1 VSS {level}
Vsp2 sp2 VSS {level}
Vsn2 sn2 VSS {level}
Vsp3 sp3 VSS {level}
Vsn3 sn3 VSS {level}
Vsp4 sp4 VSS {level}
Vsn4 sn4 VSS {level}
Vsp5 sp5 VSS {level}
Vsn5 sn5 VSS {level}
Vsp6 sp6 VSS {level}
Vsn6 sn6 VSS {level}
Vsp7 sp7 VSS {level}
Vsn7 sn7 VSS {level}
Vsp8 sp8 VSS {level}
Vsn8 sn8 VSS {level}
Vsp9 sp9 VSS {level}
Vsn9 sn9 VSS {level}
Vsp10 sp10 VSS {level}
Vsn10 sn10 VSS {level}
Vsp11 sp11 VSS {level}
Vsn11 sn11 VSS {level}
Vsp12 sp12 VSS {level}
Vsn12 sn12 VSS {level}
Vsp13 sp13 VSS {level}
Vsn13 sn13 VSS {level}
Vsp14 sp14 VSS {level}
Vsn14 sn14 VSS {level}
Vsp15 sp15 VSS {level}
Vsn15 sn15 VSS {level}
.ends standin_csdn_nets

.subckt standin_opamp_nets VSS level=0
Vnc nc VSS {level}
.ends standin_opamp_nets
