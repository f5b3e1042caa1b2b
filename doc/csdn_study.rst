CS/DN study
===========

isl_csdn is the integrator's current summing and division network. The input resistor R carries VIN -
VCM into the CCII+'s X node, the X stage copies that current into 16 class-A unit Z branches, and the
pointer decoder sends D[11:8] = k units to OUT, unit k to the R-2R ladder and the rest to DUMP. The
ladder passes D[7:0]/256 of its unit to OUT. A 6-bit current DAC on X trims the common offset term once,
from the block's own comparator. Everything is drawn from nfet_01v8, pfet_01v8, pfet_01v8_lvt,
res_high_po and cap_mim_m3_1, and every bias comes from the IBIAS gate net of the op-amp's diode.

All figures below were made with ngspice 45 on the kit's combined library, as signoff writes it, by the
commands given with each table. Run folders land under build/studies/csdn/.

Every DNL in this study is the DNL of the gain at 100 Hz, where the op-amp's loop gain hides the
ladder's load. f_int itself is not monotonic beside the carries while the ladder's legs sit on the
virtual ground: it falls at 3840/3841, 2048/2049 and every step that adds a ladder leg without removing
one (the plan estimates 16.7 and 8.9 LSB at the first two at ff_cold), until the ladder buffer keeps the
legs off it (design review, row 11). No bench of the project takes DNL from f_int yet.

The circuit
-----------

``islora size csdn`` writes design/csdn.toml, and the schematic writer joins it with design/ladder.toml
and design/decoder.toml into xschem/isl_csdn.sch (658 devices).

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - current
   * - X stage
     - nfet 4/1 with a 0.3 V source resistor, pfet 16/2 with its own, each under an 8/0.5 cascode, so X
       sees the same drain voltages as the units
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
       selected switch is the unit's cascode and an unselected one is off. The gates of unit 15's OUT
       switches and unit 0's DUMP switches, which no code selects, are tied off.
     -
   * - pointer decoder
     - 64 static CMOS gates of 0.42/0.15 and 0.84/0.15 devices, described below
     - leakage only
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

The pointer decoder turns D[11:8] = k into the thermometer T_j = (k > j) for j = 0 to 14, and each
unit's three selects come from it:

======  ==========================================  ===========
select  unit u takes                                asserted at
======  ==========================================  ===========
OUT     T_u, tied off for unit 15                   k > u
DUMP    the complement of T_(u-1), tied off for     k < u
        unit 0
LAD     T_(u-1) and not T_u                         k = u
======  ==========================================  ===========

With j = 4a + b, T_j = G_a + G_(a-1) L_b, where G_a is high when D11 D10 exceeds a and L_b when D9 D8
exceeds b. After a predecode of six gates each bit is one NAND2, NOR2 or OAI21 with an inverter for
its complement, and the ladder select of units 1 to 14 is a NAND2 of OUTB_u and OUT_(u-1) with an
inverter. Units 0 and 15 need no ladder gate, because their LAD is OUTB0 and OUT14. That makes 200
devices in the decoder and 184 in the switch drivers, where a decoder with a driver for each of the 96
selects had 376 and 192.

LAD_u is made from the same nets that drive the unit's OUT and DUMP switches, so for any levels of
T_u and T_(u-1) at least one destination is selected, and two only with T_u high and T_(u-1) low,
which no code gives. During a code change static CMOS cannot exclude that pair, since the two bits
come from different gates and can glitch for a gate delay when more than one bit of D[11:8] changes,
and the ladder select follows a change of T_u two gate delays later. The switch gates see the same
levels as before at all 16 codes, which tests/test_decoder.py checks at switch level through the
drivers of the joined cell and in ngspice at four corners. No net drives more than six gate inputs,
the switch drivers included (d11b, OUTB3 and OUTB11), where the earlier decoder's d11b drove 14.

Two facts of the kit shaped the X loop. A pfet_01v8 needs 1.17 V of VSG for 2 uA at W/L = 4/2 at tt, so
a pfet_01v8 pair at VCM would need its tail above VDD; the error amplifier therefore uses the
low-threshold device, whose 20/4 pair sits 0.56 V below its tail at 1 uA. For the same reason the P
copies are 16/2 rather than 4/4, which keeps their gate line 0.28 V above VSS at tt so the IBIAS unit
that sinks I_B stays saturated.

The resistors
-------------

Every resistor of isl_csdn is a res_high_po of the kit's narrowest width, 0.35 um. The source resistors
of the X stage, the P reference and the 16 units' N and P copies drop 0.3 V at I_B = 3.5 uA, which makes
them 85.71 kOhm at tt and 85.18 um long. The cascode lines' rcn and rcp drop 0.68 and 0.5 V at the 2 uA
of one IBIAS unit (340.76 and 250.30 um), and Rd and Rz are 24.16 and 79.44 um long. `islora size csdn`
draws and predicts them with the kit's equations for res_high_po, the same ones that size the op-amp's
Rc (op-amp design notes, "Rc as res_high_po").

The source resistors and rcn and rcp used to be res_xhigh_po, 1.41 um wide. A source node has only its
resistor and the transistor's own source capacitance on it, and in a transient it had the same false
root as a resistor in series with a capacitor (The resistor model's root in a transient, below). In
transients of that schematic netlist a P copy's source went to -2.6 kV at tt while the code bits
switched in steps of 5 ns, and to -3.4 kV at ss_hot_fastrc while VIN ramped slowly and VOUT slewed into
its clip in steps of 4 ns. The body of res_high_po is a plain resistor in the kit's combined library
and has no such root. The bench runs in the later sections were made with the res_xhigh_po sources,
and their void points on the P sources' roots belong to that circuit.

The kit gives a res_high_po body a mismatch of 2.06 % over the root of W L in um, against 4.64 % for
res_xhigh_po, and both kinds the head term of 6.3 % over the root of W. A 0.35 um source resistor
therefore matches better than the old one in about a third of the body area. The next fixed width,
0.69 um, would halve its sigma but take four times the area:

==================================  ================  ===============  ===============
one source resistor                 res_xhigh_po      res_high_po      res_high_po
==================================  ================  ===============  ===============
width by length (um)                1.41 by 58.285    0.35 by 85.18    0.69 by 180.88
relative sigma                      0.512 %           0.385 %          0.187 %
unit_gain_sigma_pct at tt           0.69 %            0.52 %           0.26 %
body area of all 37 (um2)           3,442             1,250            5,231
outline of all 37 (um2)             8,156             7,613            18,320
==================================  ================  ===============  ===============

The areas count the 35 source resistors with rcn and rcp. The outlines are those of the kit's
generator in Magic, each device with its own guard ring.

The temperature coefficient of res_high_po is +0.514e-3 per degree, and ngspice applies it. The
res_xhigh_po body of the kit's equations lost about 0.25 % per degree, which signoff's decks leave out.
The old design file therefore put the source resistor at 84.46 kOhm at ss_hot and 63.75 kOhm at
ss_hot_fastrc, where ngspice simulated 99.05 and 73.22. The design file now gives what ngspice
simulates, to within 1e-5 at every corner (tests/test_passives.py):

=============  ===============  ===========  ===========  =========================================
corner         source resistor  rcn          rcp          old source resistor in signoff's decks
=============  ===============  ===========  ===========  =========================================
tt             85.71 kOhm       340.0 kOhm   250.0 kOhm   86.14 kOhm
ss_hot         97.54 kOhm       387.0 kOhm   284.5 kOhm   99.05 kOhm
ff_cold        73.48 kOhm       291.4 kOhm   214.3 kOhm   73.22 kOhm
ss_hot_fastrc  73.04 kOhm       289.7 kOhm   213.0 kOhm   73.22 kOhm
=============  ===============  ===========  ===========  =========================================

The simulated circuit therefore hardly moved. The core at ss_hot_fastrc in tests/test_csdn.py reads a
pole of 13.47 MHz, where the old cell read 13.42 MHz. The predicted pole there fell from 21.0 to
18.9 MHz, the figure that the tests already predicted from the simulated resistances (18.85 MHz for
the old cell), and the predicted room for the N cascode switch at VCM + 0.6 V at ss_hot fell from 81
to 2 mV.

The predictions of design/csdn.toml before and after, with the 30 mismatch samples at tt of
tests/test_csdn.py:

=========================  ==========  ==========  ===============  ===============  ==============
figure                     tt before   tt now      ss_hot_fastrc    ss_hot_fastrc    30 samples at
                                                   before           now              tt, now
=========================  ==========  ==========  ===============  ===============  ==============
unit_gain_sigma_pct        0.694 %     0.524 %     0.683 %          0.520 %          0.559 %
offset_common_mv           443 mV      382 mV      343 mV           293 mV           380 mV
offset_units_mv            110 mV      95 mV       85 mV            73 mV            96 mV
offset_x_to_y_mv           120 mV      120 mV      121 mV           121 mV           113 mV
offset_total_mv            473 mV      413 mV      374 mV           326 mV
trim_range_sigma           4.0         4.7         3.9              4.5
=========================  ==========  ==========  ===============  ===============  ==============

The samples draw one offset for each trim DAC instance with m on it, for which the common term is
predicted at 424 mV. The old cell's samples read a unit gain sigma of 0.679 %, and seed 25 put the X
stage's P source at -28.4 kV, where every sample of the new cell settles inside the supply. The X loop
bench below reads the old and the new cell alike, within 0.1 mV for X - Y and 0.02 % for the X error,
at every corner. The startup
bench on the new cell reads x_error_mv of 0.27, 0.11, 0.83 and 0.60 mV and x_error_peak_mv of 2.42,
2.27, 3.29 and 4.00 mV at tt, ss_hot, ff_cold and ss_hot_fastrc, with no void run::

    .venv/bin/python -m islora.measure.run startup --corners tt ss_hot ff_cold ss_hot_fastrc --jobs 3 --out build/studies/startup_rdeg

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
tests/test_integrator.py. The carry post script now writes VOUT and the source nodes of the X stage,
the P reference and every unit's copies with each operating point, and voids a run in which one of
them sits more than 0.5 V outside the supply; a root that keeps them all inside still passes unseen.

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

Thirty samples at tt
--------------------

The carry bench with 30 mismatch samples at tt (tt_mm, seeds 1 to 30, five runs at once)::

    .venv/bin/python -m islora.measure.run carry --corners tt --seeds 30 --jobs 5 --out build/studies/carry30_tt

The bench changed while it ran: seeds 1 to 5 used the form that took each offset from an operating
point of its own, seeds 6 to 15 the form that takes it from the AC run's own operating point, and seeds
16 to 30 the present form, which also writes the guarded source nodes. Each run was read with the post
script of its own form, so only seeds 16 to 30 were held to the supply guard.

* Nine of the fifteen guarded runs are void: in one of their 48 fresh operating points a source node
  sat at -28.6 kV (seeds 21 and 24), unit 0's P source 0.5 to 0.74 V above VDD (seeds 17, 19, 20, 23,
  26 and 28), or VOUT at 2.63 V (seed 29).
* Of the fifteen unguarded runs, seed 10 put VOUT at 2.63 V at code 511 and seed 14 gave code 256 a
  gain near 0 with VOUT at 1.79 V, which no state of the closed loop gives; both are taken as void. The other thirteen may hold such
  points out of sight.

Over the 19 runs that are not void:

==================================  ==========  ==========  ==========  ============
figure                              least       largest     mean        sigma
==================================  ==========  ==========  ==========  ============
dnl_min_lsb (row min -1)            -0.553 LSB  -0.204 LSB  -0.367 LSB  0.081 LSB
dnl_high_min_lsb (row min -1)       -0.008 LSB  0.009 LSB   -0.002 LSB  0.004 LSB
vout_offset_mv (row max 300)        53 mV       198 mV      106 mV      38 mV
vout_offset_untrimmed_mv            47 mV       899 mV      392 mV      265 mV
trim code                           15          41
==================================  ==========  ==========  ==========  ============

So at tt the physical samples hold the DNL rows with room (mean less three sigma -0.61 LSB) and the
output_offset row (mean plus three sigma 219 mV), while untrimmed the offset reaches the clip (899 mV
is VOUT at the rail). The
void rate, not the circuit, keeps the rows from a verdict: the locked rows judge every sample.

Ten samples of the binary cell at tt (the same command with ``--csdn binary --seeds 10 --jobs 2 --out
build/studies/binary_samples``; seeds 1 and 2 without the guard) left three runs that are not void, and
all three miss the DNL row: -2.06, -4.34 and -4.10 LSB, at MSB carries, against that cell's prediction of
2.5 to 7.1 LSB sigma there. Six runs are void on the same points as above, and seed 1 put VOUT at 2.63 V at
code 3841.

The startup sweep
-----------------

The first startup bench swept VIN with two ngspice DC sweeps, up and then down, meant to show a second
state as hysteresis. ngspice did not carry the circuit from one point of a sweep to the next. In a DC
sweep of VIN at code 4095 at tt in 0.5 mV steps, every point fell back to a fresh operating point with
dynamic gmin stepping, and the op-amp alone in a follower did the same in 1 mV steps, even with
itl2 = 1000 (probes on the current netlists, not kept as benches). So the two directions computed the same
points: both read -0.21 mV at VCM at tt. The points that sat far off their neighbours (-601 mV at
VCM - 0.6 V at tt, -604 mV and -40 mV at ss_hot, X at -1.45 V at ss_hot_fastrc) were fresh operating
points that fell on the resistor model's non-physical roots (design review, row 15). Each of the 242
sweep points cost a fresh operating point of about 1,500 Newton iterations, which is why one run took
19 to 64 minutes.

The bench now sweeps in a transient, where each time point starts from the one before, as the circuit
does. After the trim search it runs two transients from a supply ramp of 20 us: one at code 0 that ends
at 40 us, and one at code 4095 that goes on in the same run. In that one, VIN moves from VCM to
VCM - 0.6 V in 25 us, holds for 5 us, rises to VCM + 0.6 V in 50 us, holds, and falls back to
VCM - 0.6 V and holds. X - Y is read at the end of each ramp, where VIN crosses VCM in either
direction, and at the ends of the swing. The post script holds every written net inside the supply
with 0.5 V to spare, and voids a run that leaves it (next section). Nominal devices, 104 to 140 s each
with four runs at once::

    .venv/bin/python -m islora.measure.run startup --corners tt ss_hot ff_cold ss_hot_fastrc --jobs 4 --out build/studies/startup_tran

=============================  ============  ============  ============  =============
X - Y                          tt            ss_hot        ff_cold       ss_hot_fastrc
=============================  ============  ============  ============  =============
end of the ramp, code 0        void          0.09 mV       -0.81 mV      -0.56 mV
end of the ramp, code 4095     void          0.09 mV       -0.81 mV      -0.56 mV
VCM, VIN rising                void          0.14 mV       -0.78 mV      -0.51 mV
VCM, VIN falling               void          0.03 mV       -0.84 mV      -0.60 mV
VCM - 0.6 V, before the rise   void          -2.05 mV      -3.29 mV      -4.00 mV
VCM + 0.6 V, end of the rise   void          2.47 mV       1.30 mV       2.60 mV
VCM + 0.6 V, after the hold    void          2.30 mV       1.25 mV       2.44 mV
VCM - 0.6 V, end of the fall   void          -2.05 mV      -3.29 mV      -4.00 mV
x_error_mv (row max 10)        void          0.14 mV       0.84 mV       0.60 mV
x_error_peak_mv (row max 6)    void          2.47 mV       3.29 mV       4.00 mV
=============================  ============  ============  ============  =============

The readings of the two directions now differ by the loop's lag, 0.06 to 0.11 mV at a slope of
24 V/ms. In a first, slower version of the sweep at tt, steps of 50 ns and of 0.5 us gave the same
readings to 0.01 mV. Three corners are within the startup and x_tracking rows. The tt run is void:
its op-amp's compensation node went to -71 V. The same deck at tt with Rc, Rz and Rd as ideal
resistors of their tt values (9.5, 80.4 and 25.1 kOhm) reads 0.25 mV for x_error_mv and 2.41 mV for
x_error_peak_mv, in 100 s.

The resistor model's root in a transient
----------------------------------------

The kit's res_xhigh_po body is R(V) = rbody (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 =
-0.1228, bq2 = 1.304 and Efac near 1/leff. It crosses zero at V = 7.0/Efac (46.6 V for Rc, 1.41 by
6.4 um, rbody 9.4 kOhm) and beyond that tends to -0.160 rbody Efac abs(V), so the current tends to a
constant of the wrong sign, I = 1/(0.160 rbody Efac) (4.4 mA for Rc). In a trapezoidal step of length
h a capacitor acts as a conductance 2C/h, so a node with only R and C on it has a second root of the
step's equations at abs(dV) = I h / (2C), and that root lies past the zero of R whenever h > 2.2 R C.
Rc Cc is 8.7 ns in the op-amp (Cc 0.92 pF), Rz Cz about 10 ns and Rd Cd 50 ns in the CS/DN, against
steps of up to 0.5 us. Newton takes the wrong root now and then, and from there the resistor feeds the
capacitor a steady current:

* tt, the bench as committed: at 150.756 us, as VIN falls through VCM and the op-amp leaves its clip,
  the op-amp's nc jumps from 0.08 V to -71.3 V in one step and runs on to -135 kV by 180 us, while
  X - Y swings by up to 184 mV and settles again.
* tt with 1 us steps: the CS/DN's ez (Rz, Cz) reaches 1.58 MV, and X latches 818 mV above Y.
* tt with 0.25 us steps: the code-0 ramp jumps at 12.17 us, nc from 0.74 V to 387 V in a step of
  0.144 us. There 2C/h is 12.8 uS and R(387 V) is -77 kOhm, so the resistor carries 5.0 mA and the
  root sits at 394 V, as the hand calculation above gives. With Gear integration the same ramp jumps
  at 12.56 us, nc to 90 V.

No time step that keeps the runs short avoids it: below 2.2 R C (under 20 ns) the two transients
would need some 11,000 steps or more, several times the run. A shunt across the capacitor would remove
the root only with a conductance near the resistor's own (I over 7.0/Efac, 94 uS for Rc), which undoes
the network. The remedy is a resistor without the root. Rc, Rz and Rd became res_high_po first, and now
every resistor of the CS/DN is one (The resistors, above). R and RF stay res_xhigh_po, so the post
scripts still void a run with a net more than 0.5 V outside the supply.

The binary decoding
-------------------

isl_csdn_binary is the study cell of the reference paper's decoding: the same core, units and ladder as
isl_csdn, with D[11:8] bit b switching a group of 2^(b-8) units between OUT and DUMP and unit 0 always
on the ladder, so its full scale is the pointer decoder's. Its decoder has an output for each of the 96
unit selects (four inverters for each grouped unit, and the constant selects from inverters with their
input on a rail), so its cell keeps all 192 switch drivers, and tests/test_csdn_binary.py checks every
unit's switch gates in one operating point. It is never signed off. The benches run on it through::

    .venv/bin/python -m islora.measure.run carry --corners tt ss_hot --csdn binary --out build/studies/binary

`islora size csdn` predicts the DNL sigma at each MSB carry from the unit gain sigma. The pointer
decoder moves the unit that fed the ladder whole to OUT, so its step carries only that unit's error
(0.005 LSB); the binary decoding switches the groups whose bits change, 256 LSB of each unit's error
over the root of their number and 255/256 of unit 0 (design/csdn.toml):

==============  ===========  ===========  ===========  =============
DNL sigma       tt           ss_hot       ff_cold      ss_hot_fastrc
==============  ===========  ===========  ===========  =============
255/256         1.89 LSB     1.89 LSB     1.90 LSB     1.88 LSB
511/512         2.68 LSB     2.68 LSB     2.69 LSB     2.66 LSB
1023/1024       3.79 LSB     3.79 LSB     3.81 LSB     3.77 LSB
2047/2048       5.36 LSB     5.36 LSB     5.39 LSB     5.33 LSB
==============  ===========  ===========  ===========  =============

At 5.4 LSB sigma the binary decoding would leave 2047/2048 below -1 LSB in about 43 % of dies, which is
the plan's reason for the pointer decoder, here as a prediction; the carry runs on the binary cell are
to measure it.

Nominal carry runs on the binary cell (the command above; 554 s at tt and 416 s at ss_hot, made with
the bench's earlier form, which took each offset from an operating point of its own, and read with
that form's post script):

=============================  ============  ============
figure                         tt            ss_hot
=============================  ============  ============
trim code                      31            31
DNL 63/64                      -0.33 LSB     -0.20 LSB
DNL 127/128                    -0.22 LSB     -0.13 LSB
DNL 255/256                    0.05 LSB      void
DNL 511/512                    0.07 LSB      0.17 LSB
DNL 1023/1024                  0.10 LSB      0.20 LSB
DNL 2047/2048                  0.16 LSB      0.26 LSB
DNL 3839/3840                  0.27 LSB      0.36 LSB
DNL 3840/3841                  0.22 LSB      0.06 LSB
largest offset after the trim  28 mV         void
=============================  ============  ============

At ss_hot, code 255 came out with VOUT 1.77 V above VCM, 0.96 V above the supply, from both of its
fresh operating points: the same non-physical root as code 3841 at tt on the pointer cell, so its DNL and the run's
offset are void. Without mismatch every unit is alike, so the two decodings give the same nominal
steps and these runs cannot show the binary decoding's carry error; only samples can.

The offset study's latched seeds
--------------------------------

Seeds 13, 20 and 24 of the tt_mm models put the offset study's X loop on a second solution. On the new
circuit each of them settles within the 10 mV that tests/test_integrator.py holds, from a fresh
operating point at code 4095. The design review gives the mechanism in its row 15.

Bench run time
--------------

One carry sample took 11 to 14 minutes on one core. Each of the carry bench's 69 analyses started from
a fresh operating point, and ngspice's rusage on one of them at tt counted 1,458 Newton iterations,
most of them in gmin stepping, and 9.1 s of device load for the block's 900 devices. Probes with
ngspice options (noopiter, gminsteps, gminfactor, itl2, source stepping alone) took 1,300 to 1,900
iterations for the same operating point; none was shorter. The bench now
takes each code's offset from the operating point that its AC run solves anyway (.option keepopinfo
keeps it as a plot of its own), so a sample needs 48 fresh operating points, and a code's gain and
offset come from one solution. In the 30-sample run below, samples with the earlier form took 766 to
856 s and samples with this one 500 to 578 s, with seven runs at once on the eight-core machine. One
startup sample now takes 104 to 140 s, about 45 s of it the six operating points of the trim search.
The locked rows ask for 64 carry samples and the project rows for 34 startup runs, which at these
times is about 10 hours and 1 hour of CPU, against CI's hour on two cores, so the netlist is not yet
given to signoff; make check-benches runs one nominal carry and one startup run at tt in CI instead.

The decoder of 64 gates took 184 devices out of the netlist, which shortens the load and every Newton
iteration. One operating point of isl_integrator's schematic netlist at tt with the sources of the
carry bench, TRIM = 100000 and CAL low, in a deck of its own (ngspice 45, `set ngbehavior=hsa`,
`set ng_nomodcheck`, one thread, `op` and `rusage all`, two decks at once on the shared machine, three
runs of each deck at code 2048 and one at the other codes):

==================================  ========================  ===============================
figure                              earlier decoder           pointer decoder of 64 gates
==================================  ========================  ===============================
devices in isl_csdn                 842                       658
devices in isl_integrator           890                       706
circuit equations                   4,770                     3,758
elapsed time less the analysis      4.6 to 5.3 s              4.2 s
fresh operating point, code 2048    1,476 iterations,         97 iterations, 0.25 s, on the
                                    3.4 to 4.0 s              resistor model's root (void)
fresh operating point, code 2047    1,507 iterations, 4.9 s   1,831 iterations, 4.4 s
fresh operating point, code 4095    1,616 iterations, 4.5 s   1,361 iterations, 2.9 s
fresh operating point, code 1024    1,696 iterations, 6.4 s   1,496 iterations, 3.6 s
from a nodeset, code 2048           33 iterations,            33 iterations, 0.68 to 0.70 s
                                    0.93 to 1.03 s
==================================  ========================  ===============================

The nodeset holds the 113 nets of the op-amp, of the CS/DN's analog part and of R and RF, taken from
the earlier netlist's fresh solution at code 2048, and both netlists settle on that solution (VOUT
0.9156905 V, X 0.8997917 V). There each iteration costs about 30 % less, 21 ms against 28 to 31 ms.
The fresh operating point at code 2048 of the new netlist took another path and settled on the
resistor model's root, with the P copies' sources at -28.6 kV and VOUT at 0.01 V, which is the listed
miss islora:miss:integrator_second_state. A nominal carry run at tt, two at once, took 178 s on the
earlier netlist and 138 s on the new one, and both are void on such a root, the earlier at code 3841
and the new at code 511 (VOUT at 2.63 V). The decoder changes which fresh operating points fall on a
root but does not remove the miss, which a nodeset of the analog nets (Islora architecture, How the
benches solve, rule 3) is to remove.

Benches solved once per deck
----------------------------

The sections above describe earlier forms of the benches, which solved every operating point from
nothing. The benches now load isl_integrator once a run and never reset it. Every digital input is
VDD times a level source that the control block sets with `alter`, behind an edge of 100 ns. The
runs below use the netlist with the res_high_po source resistors of "The resistors" and were made
with `--budget`, eight runs at once on the eight-core machine::

    .venv/bin/python -m islora.cli nodeset --jobs 4
    .venv/bin/python -m islora.measure.run carry --corners tt ss_hot_fastrc ss_hot ff_cold --jobs 2 --budget
    .venv/bin/python -m islora.measure.run carry_high --corners tt ss_hot_fastrc ss_hot ff_cold --jobs 2 --budget
    .venv/bin/python -m islora.measure.run startup --corners tt ss_hot_fastrc ss_hot ff_cold --jobs 2 --budget
    .venv/bin/python -m islora.measure.run carry --corners tt --seeds 30 --jobs 5 --budget
    .venv/bin/python -m islora.measure.run startup --corners tt ss_hot --seeds 30 --jobs 3 --budget

How a run solves:

* `islora nodeset` powers the block up in the startup bench's deck, runs the trim search, lets VOUT
  settle for 150 us at code 4095 and solves the operating point there from the last values of every
  net. That solve keeps the benches' checks itself and took 12 Newton iterations at each corner. The
  nodeset written for the benches holds 163 nets: the nets that follow the code or the trim bits are
  left out, and the comparator's nets stay at their CAL-low levels. Without the comparator's nets
  every code went to gmin stepping at ss_hot_fastrc, and with them codes 0, 63, 2048 and 4095 took
  21 to 32 iterations there.
* The carry benches hold every source at its full value. The trim search is one transient from the
  operating point at code 0, where VOUT sits near VCM whatever the mismatch. At 1 us the code goes to
  4095 and CAL high, and the trials end at 190 to 940 us with a break point at each. Then every code
  is an AC run from the nodeset. The untrimmed offset is VOUT at the end of the first trial, because
  an operating point at the centre trim code put VOUT on a rail for one sample in 30 and needed gmin
  stepping.
* The startup bench starts from the zero state with uic, so it solves no operating point at all.
* Every transient uses Gear integration with trtol=1. With the default trtol of 7, one nominal carry
  run at tt put RF's inner joints near -1.4 kV 75 ns after a trim bit changed (islora:miss:rf_transient_root).

Nominal devices:

==================================  =========  =========  =========  =============
figure                              tt         ss_hot     ff_cold    ss_hot_fastrc
==================================  =========  =========  =========  =============
trim code of the carry bench        31         31         30         30
dnl_min_lsb                         -0.333     -0.203     -0.587     -0.204
dnl_high_min_lsb                    -0.0019    -0.0016    -0.0032    -0.0018
vout_offset_mv                      27.6       49.6       47.0       48.1
vout_offset_untrimmed_mv            32.1       17.0       57.7       51.7
largest Newton count, carry         33         32         37         32
CPU s, carry run                    33         35         37         41
x_error_mv                          0.27       0.11       0.83       0.60
x_error_peak_mv                     2.42       2.27       3.29       4.01
CPU s, startup run with the sweep   54         38         32         50
==================================  =========  =========  =========  =============

Every run loaded once and reset never, and the carry runs solved 13 operating points each.

Mismatch samples, seeds 1 to 30:

=================================  ===============  ===============  ===============
figure                             carry, tt        startup, tt      startup, ss_hot
=================================  ===============  ===============  ===============
void runs                          0                0                0
dnl_min_lsb                        -0.62 to -0.24
                                   (mean -0.36,
                                   sigma 0.07)
vout_offset_mv                     32 to 165
                                   (mean 89,
                                   sigma 32)
vout_offset_untrimmed_mv           36 to 889
trim code                          15 to 50
largest Newton count of a run      33 to 44
x_error_mv                                          0.16 to 3.58     0.01 to 3.39
CPU s a run                        32 to 62         13 to 25         10 to 26
=================================  ===============  ===============  ===============

The locked and project rows ask for 64 carry runs (30 samples at tt, 30 at ss_hot and the four
corners) and 64 startup runs. At these times that is about 45 and 20 CPU minutes, 33 minutes on two
cores, where the plan's budget allows them 35 beside the rest of CI. The carry run's time is mostly
its transient (5,800 to 7,200 Newton iterations), against about 450 for its 13 operating points.

Not done
--------

* the carry bench on the binary decoding with 30 samples at tt and ss_hot
* the carry bench with 30 samples at ss_hot and at ss, -40 C, 1.62 V
* the comparator's offset in the loop
* the ladder buffer, which keeps the ladder's legs off the virtual ground
* DNL taken from f_int
