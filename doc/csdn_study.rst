CS/DN study
===========

isl_csdn is the integrator's current summing and division network. The input resistor R carries VIN -
VCM into the CCII+'s X node, the X stage copies that current into 16 class-A unit Z branches, and the
pointer decoder sends D[11:8] = k units to OUT, unit k to the R-2R ladder and the rest to DUMP. The
ladder passes D[7:0]/256 of its unit to OUT. A 6-bit current DAC on X trims the common offset term once,
from the block's own comparator. Everything is drawn from nfet_01v8, pfet_01v8, pfet_01v8_lvt,
res_xhigh_po and cap_mim_m3_1, and every bias comes from the IBIAS gate net of the op-amp's diode.

All figures below were made with ngspice 45 on the kit's combined library, as signoff writes it, by the
commands given with each table. Run folders land under build/studies/csdn/.

The circuit
-----------

``islora size csdn`` writes design/csdn.toml, and the schematic writer joins it with design/ladder.toml
and design/decoder.toml into xschem/isl_csdn.sch (840 devices).

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - current
   * - X stage
     - nfet 4/1 with a 0.3 V res_xhigh_po source resistor, pfet 16/2 with its own, each under an 8/0.5
       cascode, so X sees the same drain voltages as the units
     - I_B = 3.5 uA plus the input current
   * - error amplifier
     - pfet_01v8_lvt pair 20/4 in its own well, nfet mirror load 8/8, tail of four 4/2 pfet units
     - 8 uA
   * - follower on the N line gn
     - pfet_01v8_lvt 40/0.5 in its own well, fed by three pfet units
     - 6 uA
   * - loop compensation
     - 80 kOhm in series with 0.12 pF from the amplifier's output to VSS, and 25 kOhm with 2 pF from X
       to VCM
     -
   * - 16 units
     - N and P copies of the X stage with their resistors, and a cascode switch to each of OUT, the
       ladder and DUMP on each side
     - 3.5 uA each
   * - switch gates
     - one inverter per switch gate, powered from the cascode line (vcasn or vcasp) on one side, so a
       selected switch is the unit's cascode and an unselected one is off
     -
   * - bias
     - IBIAS gate units (nfet 4.35/2, 2 uA each), a pfet 4/2 bias line, the P reference diode at I_B,
       and the two cascode lines, each a cascode diode on a resistor
     - 9.5 uA
   * - trim DAC
     - 1/4 cells: 32 always sinking from X, 63 switched between X and DUMP in binary groups, from a
       two-step division of one IBIAS unit
     - LSB 3.47 nA (55.6 mV at VOUT)

By the mirror ratios the CS/DN draws 85.4 uA at every corner, so with the op-amp's 152 uA the block is
over the 200 uA row until the op-amp gets its class-AB output stage.

Two facts of the kit shaped the X loop. A pfet_01v8 needs 1.17 V of VSG for 2 uA at W/L = 4/2 at tt, so
a pfet_01v8 pair at VCM would need its tail above VDD; the error amplifier therefore uses the
low-threshold device, whose 20/4 pair sits 0.56 V below its tail at 1 uA. For the same reason the P
copies are 16/2 rather than 4/4, which keeps their gate line 0.28 V above VSS at tt so the IBIAS unit
that sinks I_B stays saturated.

The X loop
----------

The loop runs from X through the error amplifier, the follower and the N line back to X. Without the
series RC at the amplifier's output it oscillated at 5 to 10 MHz with about 100 mV at X, in the
transient as well as after the supply ramp, although an AC run about its operating point looked
merely peaked. With it the loop settles at every corner. The bench holds the core with the unit outputs
at VCM, reads X - Y at the input's ends, the X error and the units' current gain in AC, and a 0.3 V step
of VIN in a transient::

    .venv/bin/python studies/csdn/xloop.py --jobs 4

=======================  ========  ========  ========  =============
figure                   tt        ss_hot    ff_cold   ss_hot_fastrc
=======================  ========  ========  ========  =============
X - Y at VCM - 0.6 V     -2.4 mV   -2.0 mV   -3.3 mV   -3.9 mV
X - Y at VCM             -0.2 mV   0.1 mV    -0.8 mV   -0.5 mV
X - Y at VCM + 0.6 V     1.8 mV    2.3 mV    1.3 mV    2.5 mV
X error at 516 kHz       0.69 %    0.83 %    0.58 %    0.71 %
current gain, pole       14.8 MHz  11.7 MHz  18.6 MHz  13.1 MHz
current gain, peaking    2.9 dB    2.5 dB    3.7 dB    5.8 dB
lag at 516 kHz           0.35 deg  0.54 deg  0.24 deg  0.24 deg
ringing after the step   none      none      none      none
=======================  ========  ========  ========  =============

The X error at f_int(4095) is mostly in quadrature (55 to 66 degrees), so it adds about 0.3 degrees of
phase. Together with the current gain's lag the CS/DN takes about 0.6 degrees at ss_hot_fastrc, against
the 1.3 degrees that the plan's phase budget gives it. The tracking error at the input's ends stays
under the 6 mV of the x_tracking row at every corner. The error amplifier's output reaches 0.26 V at VCM
- 0.6 V at ss_hot_fastrc, and its NMOS load is 8/8 um so that it is still saturated there.

The benches on the integrator
-----------------------------

The carry and startup benches run on the schematic netlist of isl_integrator::

    .venv/bin/python -m islora.measure.run carry --corners tt ss_hot_fastrc --jobs 2
    .venv/bin/python -m islora.measure.run startup --corners tt ss_hot ff_cold ss_hot_fastrc --jobs 2

Both start with the trim search on the block's comparator. Nominal devices:

=============================  ============  =============
figure                         tt            ss_hot_fastrc
=============================  ============  =============
trim code                      31            30
DNL 63/64                      -0.33 LSB     -0.20 LSB
DNL 127/128                    -0.22 LSB     -0.13 LSB
DNL 255/256                    0.06 LSB      0.20 LSB
DNL 511/512                    0.07 LSB      0.21 LSB
DNL 1023/1024                  0.10 LSB      0.23 LSB
DNL 2047/2048                  0.16 LSB      0.27 LSB
DNL 3839/3840                  0.28 LSB      0.35 LSB
DNL 3840/3841                  see below     0.11 LSB
DNL 4094/4095                  0.00 LSB      0.00 LSB
largest offset after the trim  see below     48 mV (code 4095)
largest offset at TRIM = 32                  51 mV
wall time of one run           855 s         654 s
=============================  ============  =============

At tt, code 3841 came out of its fresh operating point with VOUT at 1.79 V, so its DNL and the offset
of that run (889 mV) are void. A second operating point at the same code gave VOUT at 0.01 V, and in
that solution the P copies' source nodes sit at -28.6 kV. So it is no circuit state but the
non-physical root of the kit's res_xhigh_po model that the CS/DN latch study found in the offset
study's latched samples (design review, row 15). ngspice reaches it from a fresh start at some codes,
and the case is kept as a listed miss (islora:miss:integrator_second_state) with a test in
tests/test_integrator.py.

Six mismatch samples at tt (tt_mm, seeds 1 to 6, 935 to 1,385 s each with three runs at once)::

    .venv/bin/python -m islora.measure.run carry --corners tt --seeds 6 --jobs 3 --out build/studies/csdn_samples

==================================  ==========  ==========
figure over the six samples         least       largest
==================================  ==========  ==========
DNL 63/64                           -0.41 LSB   -0.32 LSB
DNL 127/128                         -0.32 LSB   0.11 LSB
DNL 255/256 to 2047/2048            0.04 LSB    0.24 LSB
DNL 3839/3840 and 3840/3841         0.09 LSB    0.44 LSB
DNL 4094/4095                       -0.008 LSB  -0.001 LSB
trim code                           26          35
largest offset after the trim       63 mV       198 mV
largest offset at TRIM = 32         47 mV       368 mV
==================================  ==========  ==========

The largest offset after the trim sits at codes 63, 2047 or 2048 rather than at 4095, because the trim
removes the common term exactly at 4095 and the units' own term remains below it, as the plan expected.
Six samples are too few for a yield, and the locked rows ask for 30 at tt and 30 at ss_hot.

The startup bench, nominal devices (1,118 to 3,856 s each with four runs at once):

=============================  ============  ============  ============  =============
X - Y                          tt            ss_hot        ff_cold       ss_hot_fastrc
=============================  ============  ============  ============  =============
end of the ramp, code 0        -0.21 mV      0.09 mV       -0.81 mV      -0.56 mV
end of the ramp, code 4095     -0.21 mV      0.09 mV       -0.81 mV      -0.56 mV
VCM, sweep up                  -0.21 mV      -40.2 mV      -0.81 mV      -0.56 mV
VCM, sweep down                -0.21 mV      0.09 mV       -0.81 mV      -0.56 mV
VCM - 0.6 V, sweep up          -2.4 mV       -604 mV       -3.3 mV       -4.0 mV
VCM - 0.6 V, sweep down        -601 mV       -2.0 mV       -3.3 mV       -4.0 mV
VCM + 0.6 V, sweep up          1.8 mV        2.3 mV        1.3 mV        -2258 mV
VCM + 0.6 V, sweep down        1.8 mV        2.3 mV        1.3 mV        2.4 mV
=============================  ============  ============  ============  =============

Both ramps settle within 0.9 mV at every corner, and ff_cold's sweeps are clean. The other sweeps hold
isolated points far off their neighbours: at tt the down sweep ends at -601 mV where the up sweep starts at -2.4 mV, at ss_hot the up
sweep starts at -604 mV and reads -40 mV at VCM with 0.2 mV either side, and at ss_hot_fastrc the up
sweep jumps at VCM + 0.58 V to a point with X at -1.45 V, below ground. These are no physical states,
and the CS/DN latch study (studies/csdn_latch) finds the same kind of point in the offset study's
latched samples, where a P-side source resistor's node sits near -99 kV, past the pole of the kit
model's voltage coefficient. The
post script takes every point as it is, so the startup and x_tracking figures are void at three
corners (islora:miss:startup_sweep_overload).

The offset study's latched seeds
--------------------------------

Seeds 13, 20 and 24 of the tt_mm models put the offset study's X loop on a second solution. On the new
circuit each of them settles within the 10 mV that tests/test_integrator.py holds, from a fresh
operating point at code 4095. The design review gives the mechanism in its row 15.

Bench run time
--------------

One carry sample takes 11 to 14 minutes on one core, and one startup sample longer. Each of the carry
bench's 69 analyses starts from a fresh operating point, and ngspice's rusage on one of them at tt
counted 1,458 Newton iterations, most of them in gmin stepping, and 9.1 s of device load for the
block's 900 devices. The locked rows ask for 64 carry samples
and the project rows for 34 startup runs, so the netlist is not yet given to signoff; make check-benches
runs one nominal carry and one startup run at tt in CI instead.

Not done
--------

* the reference paper's binary decoding as a study schematic, and its carry runs
* the carry bench with 30 samples at tt and at ss_hot, and 30 at ss, -40 C, 1.62 V (six at tt are above)
* the trimmed offset over samples, and the comparator's offset in the loop
* the ladder buffer, which keeps the ladder's legs off the virtual ground
