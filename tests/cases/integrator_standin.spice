* Behavioural stand-in for isl_integrator, for the tests of the carry and startup benches
* D[11:8] = k sends units 0 to k-1 to the output and unit k into the ladder, which passes D[7:0]/256 of it.
* The unit weights (nominal 1) and the ladder's bit weights (nominal 2^i) can be moved to plant a carry error.
* An error current ierror enters X and is copied with the signal, and the trim DAC adds trim_lsb per step from 32.
* offset is a further shift of VOUT that the copies do not scale. X follows VCM with x_offset, x_slope and x_bow.
* A pin is high when it is above VDD/2, so the inputs that rise with the supply are read as they rise.
* R and RF are chains of 2 and 8 segments with the schematic's joint names. The other guarded nets exist as
* xcsdn.* and xopamp.nc and sit at VDD/2 plus guard_level (0 V).
.subckt isl_integrator VDD VSS VIN VOUT VCM DUMP LREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CMP
+ r=250e3 c=30e-12 rf=1e6 offset=0 ierror=0 trim_lsb=3.5e-9
+ x_offset=0 x_slope=0 x_bow=0 x_tau=1e-6 guard_level=0
+ unit0=1 unit1=1 unit2=1 unit3=1 unit4=1 unit5=1 unit6=1 unit7=1
+ unit8=1 unit9=1 unit10=1 unit11=1 unit12=1 unit13=1 unit14=1 unit15=1
+ ladder0=1 ladder1=2 ladder2=4 ladder3=8 ladder4=16 ladder5=32 ladder6=64 ladder7=128
Rbias IBIAS VSS 100e3
Xcsdn VDD VSS standin_csdn_nets level={guard_level}
Xopamp VDD VSS standin_opamp_nets level={guard_level}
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

* R from VIN to a copy of VCM, whose current the copies scale
Rin1 VIN r_1 {r / 2}
Rin2 r_1 tail {r / 2}
Etail tail VSS VCM VSS 1

* non-inverting integrator around VCM, RF in segments
Ecm cm VSS VCM VSS 1
Bin cm integral I = (2 * v(VIN, r_1) / {r} + {ierror} + {trim_lsb} * (v(trim) - 32)) * v(weight)
Cint integral cm {c}
Rf1 integral rf_1 {rf / 8}
Rf2 rf_1 rf_2 {rf / 8}
Rf3 rf_2 rf_3 {rf / 8}
Rf4 rf_3 rf_4 {rf / 8}
Rf5 rf_4 rf_5 {rf / 8}
Rf6 rf_5 rf_6 {rf / 8}
Rf7 rf_6 rf_7 {rf / 8}
Rf8 rf_7 cm {rf / 8}
* VOUT stays within the supply as the op-amp's output does, held by 1 S past either rail
Bclamp integral VSS I = max(v(integral, VSS) - v(VDD, VSS), 0) + min(v(integral, VSS), 0)
Bout VOUT VSS V = v(integral) + {offset}
.ends isl_integrator

.subckt standin_csdn_nets VDD VSS level=0
Bsxn sxn VSS V = v(VDD, VSS) / 2 + {level}
Bsxp sxp VSS V = v(VDD, VSS) / 2 + {level}
Bspref spref VSS V = v(VDD, VSS) / 2 + {level}
Bscn scn VSS V = v(VDD, VSS) / 2 + {level}
Bscp scp VSS V = v(VDD, VSS) / 2 + {level}
Bxd xd VSS V = v(VDD, VSS) / 2 + {level}
Bez ez VSS V = v(VDD, VSS) / 2 + {level}
Bsn0 sn0 VSS V = v(VDD, VSS) / 2 + {level}
Bsp0 sp0 VSS V = v(VDD, VSS) / 2 + {level}
Bsn1 sn1 VSS V = v(VDD, VSS) / 2 + {level}
Bsp1 sp1 VSS V = v(VDD, VSS) / 2 + {level}
Bsn2 sn2 VSS V = v(VDD, VSS) / 2 + {level}
Bsp2 sp2 VSS V = v(VDD, VSS) / 2 + {level}
Bsn3 sn3 VSS V = v(VDD, VSS) / 2 + {level}
Bsp3 sp3 VSS V = v(VDD, VSS) / 2 + {level}
Bsn4 sn4 VSS V = v(VDD, VSS) / 2 + {level}
Bsp4 sp4 VSS V = v(VDD, VSS) / 2 + {level}
Bsn5 sn5 VSS V = v(VDD, VSS) / 2 + {level}
Bsp5 sp5 VSS V = v(VDD, VSS) / 2 + {level}
Bsn6 sn6 VSS V = v(VDD, VSS) / 2 + {level}
Bsp6 sp6 VSS V = v(VDD, VSS) / 2 + {level}
Bsn7 sn7 VSS V = v(VDD, VSS) / 2 + {level}
Bsp7 sp7 VSS V = v(VDD, VSS) / 2 + {level}
Bsn8 sn8 VSS V = v(VDD, VSS) / 2 + {level}
Bsp8 sp8 VSS V = v(VDD, VSS) / 2 + {level}
Bsn9 sn9 VSS V = v(VDD, VSS) / 2 + {level}
Bsp9 sp9 VSS V = v(VDD, VSS) / 2 + {level}
Bsn10 sn10 VSS V = v(VDD, VSS) / 2 + {level}
Bsp10 sp10 VSS V = v(VDD, VSS) / 2 + {level}
Bsn11 sn11 VSS V = v(VDD, VSS) / 2 + {level}
Bsp11 sp11 VSS V = v(VDD, VSS) / 2 + {level}
Bsn12 sn12 VSS V = v(VDD, VSS) / 2 + {level}
Bsp12 sp12 VSS V = v(VDD, VSS) / 2 + {level}
Bsn13 sn13 VSS V = v(VDD, VSS) / 2 + {level}
Bsp13 sp13 VSS V = v(VDD, VSS) / 2 + {level}
Bsn14 sn14 VSS V = v(VDD, VSS) / 2 + {level}
Bsp14 sp14 VSS V = v(VDD, VSS) / 2 + {level}
Bsn15 sn15 VSS V = v(VDD, VSS) / 2 + {level}
Bsp15 sp15 VSS V = v(VDD, VSS) / 2 + {level}
.ends standin_csdn_nets

.subckt standin_opamp_nets VDD VSS level=0
Bnc nc VSS V = v(VDD, VSS) / 2 + {level}
.ends standin_opamp_nets
