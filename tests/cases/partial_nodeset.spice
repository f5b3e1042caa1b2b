* isl_integrator at code 2048, CAL low and TRIM = 32, solved from a nodeset on X, eo and gn alone
Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut VDD VSS vin vout vcm dump lref ibias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 trim0 trim1 trim2 trim3 trim4 trim5 cal cmp
+ isl_integrator
Vin vin VSS {vdd/2}
Vvcm vcm_source VSS {vdd/2}
Rvcm vcm_source vcm 100
Vdump dump_source VSS {vdd/2}
Rdump dump_source dump 100
Vlref lref_source VSS {vdd/2}
Rlref lref_source lref 100
Ibias VDD ibias 2u
Vd0 d0 VSS 0
Vd1 d1 VSS 0
Vd2 d2 VSS 0
Vd3 d3 VSS 0
Vd4 d4 VSS 0
Vd5 d5 VSS 0
Vd6 d6 VSS 0
Vd7 d7 VSS 0
Vd8 d8 VSS 0
Vd9 d9 VSS 0
Vd10 d10 VSS 0
Vd11 d11 VSS {vdd}
Vtrim0 trim0 VSS 0
Vtrim1 trim1 VSS 0
Vtrim2 trim2 VSS 0
Vtrim3 trim3 VSS 0
Vtrim4 trim4 VSS 0
Vtrim5 trim5 VSS {vdd}
Vcal cal VSS 0

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/isl_integrator.spice
.param vdd=1.8

* the X loop's nets at their tt values, and no other net
.nodeset v(xdut.x)=0.9 v(xdut.xcsdn.eo)=0.67 v(xdut.xcsdn.gn)=1.04

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo islora_solve partial op
rusage totiter
wrdata partial_op.txt v(vdd) v(vcm) v(xdut.x) v(vout) v(xdut.r_1) v(xdut.rf_1) v(xdut.rf_2) v(xdut.rf_3) v(xdut.rf_4) v(xdut.rf_5) v(xdut.rf_6) v(xdut.rf_7) v(xdut.xcsdn.sxn) v(xdut.xcsdn.sxp) v(xdut.xcsdn.spref) v(xdut.xcsdn.scn) v(xdut.xcsdn.scp) v(xdut.xcsdn.xd) v(xdut.xcsdn.ez) v(xdut.xcsdn.sn0) v(xdut.xcsdn.sp0) v(xdut.xcsdn.sn1) v(xdut.xcsdn.sp1) v(xdut.xcsdn.sn2) v(xdut.xcsdn.sp2) v(xdut.xcsdn.sn3) v(xdut.xcsdn.sp3) v(xdut.xcsdn.sn4) v(xdut.xcsdn.sp4) v(xdut.xcsdn.sn5) v(xdut.xcsdn.sp5) v(xdut.xcsdn.sn6) v(xdut.xcsdn.sp6) v(xdut.xcsdn.sn7) v(xdut.xcsdn.sp7) v(xdut.xcsdn.sn8) v(xdut.xcsdn.sp8) v(xdut.xcsdn.sn9) v(xdut.xcsdn.sp9) v(xdut.xcsdn.sn10) v(xdut.xcsdn.sp10) v(xdut.xcsdn.sn11) v(xdut.xcsdn.sp11) v(xdut.xcsdn.sn12) v(xdut.xcsdn.sp12) v(xdut.xcsdn.sn13) v(xdut.xcsdn.sp13) v(xdut.xcsdn.sn14) v(xdut.xcsdn.sp14) v(xdut.xcsdn.sn15) v(xdut.xcsdn.sp15) v(xdut.xopamp.nc)
wrdata partial_all.txt all
.endc
.end
