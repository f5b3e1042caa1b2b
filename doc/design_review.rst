Design review of the integrator
===============================

The plan of the integrator was read once before any design work, in three reads that each hunted one
class of failure (ordinary operation; limits, errors and mode changes; budgets). A second read of the
plan and the specification added four cases. This table keeps every finding with the fix the project
made and the test or run that covers it. "Open" means the part that would cover it is not built yet,
and the item stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The ladder's gates sit at VDD and its channels at VCM with the body at VSS, so body effect lifts
       VT to 0.72 to 0.79 V and leaves 0.02 V of overdrive at ss, -40 C, 1.62 V. Mismatch drawn only
       at tt passes while dies at ss_hot and ss/-40 C fall below -1 LSB at 127/128.
     - blocks dnl_carry in silicon
     - The ladder goes in an isolated p-well inside deep n-well tied to LREF. The locked rows draw 30
       samples at ss_hot and hold every corner nominally.
     - open (carry bench, ladder layout)
   * - 2
     - At code 4095 the ladder ties the virtual ground to LREF through 3 R_lad, so the noise gain is 4
       to 30 and a loop-gain reading of a 72 dB op-amp shows 59 dB.
     - blocks dc_gain
     - loop.dc_gain_db is abs(vout / (v+ - v-)) at 1 Hz in the loop, the loaded op-amp gain. The
       op-amp is a folded cascode with a common-source second stage, which reads 104.1 to 107.5 dB
       over the locked corners on the extracted cell.
     - loop bench on the extracted isl_opamp at every locked corner, with the CS/DN stand-in; the
       post script's tests
   * - 3
     - f_int taken as the 0 dB crossing is absent for codes up to 64 and reads 3.2 % low at 256.
     - blocks fint_linearity, phase_error, fstep_typical, fmax_typical
     - f_int is where Im(vin / vout) = 1; the 0 dB crossing is printed beside it.
     - open (ac bench)
   * - 4
     - Phase error at ss_hot_fastrc: with beta near 0.85 and a CS/DN pole of 8 MHz the error is 4.1
       degrees against 3.
     - blocks phase_error
     - Op-amp f_t of 25 MHz or more at ss_hot_fastrc in the loop; CS/DN pole of 13 MHz or more.
     - op-amp: the extracted cell's loop crosses over at 22.8 MHz at ss_hot_fastrc in signoff's loop
       bench, an f_t of 27 MHz with the feedback factor of 0.85 (doc/opamp.rst). CS/DN pole: open.
       Note that `islora size passives` puts f_int(4095) at 516 kHz at ss_hot_fastrc by the kit's
       equations, 14 % above the plan's 452 kHz, because the plan's figure left out the resistor's
       temperature coefficient, as signoff's decks do. The phase row must be judged at 516 kHz
       (islora:resistor_temperature).
   * - 5
     - A loop compensated by habit has 80 to 89 degrees of margin, and Cc halved still leaves 56 to 71
       degrees, so the planted fault escapes.
     - fault escapes
     - The sizing searches Cc and Rc for a worst-corner phase margin of 61 to 66 degrees, with the
       f_t target above. The prediction with Cc halved is written beside each corner. The extracted
       cell reads 65.7 degrees at ss_hot_fastrc and 66.5 to 74.2 elsewhere.
     - sizing tests (prediction against ngspice at tt, Cc halved below 55 degrees); [[fault]] cc_halved
       fails spec:phase_margin with 37.0 to 48.9 degrees over the four corners
   * - 6
     - A shorted 2R device of bits 0 to 3, 7 or the termination is not caught by a lower DNL limit.
       Bits 4, 5 and 6 give -3.3, -12.2 and -23.5 LSB.
     - fault escapes
     - The planted short is in the bit-6 2R branch.
     - open (ladder layout, carry bench)
   * - 7
     - DUMP both sinks the off units and is the ladder's reference, so its source resistance lands in
       the virtual ground. With 100 ohm, DNL is about -1.3 LSB at three carries.
     - blocks dnl_carry in silicon
     - Separate DUMP and LREF ports. Benches drive VCM, DUMP and LREF through 100 ohm each.
     - the loop and carry benches drive all three through 100 ohm each; the carry bench waits for
       isl_integrator to run
   * - 8
     - Unit mismatch reaches only the integral error, and the linearity row has no samples. 4/4 um
       class-AB units give 18 to 29 % of dies outside 1 % at codes 256 to 511.
     - rework
     - Units sized for a gain sigma of 1 % or less; the ac bench runs 30 samples as a study.
     - open (CS/DN sizing, ac bench study)
   * - 9
     - Class-AB quiescent imbalance of sixteen units at 1.5 uA gives 0.25 V sigma at VOUT. The CCII's
       X-to-Y offset is multiplied by the DC gain of 64 at code 4095.
     - blocks operation
     - Units at low quiescent current; X pair sized for about 1 mV sigma. Locked rows output_offset
       and output_offset_corners.
     - open (CS/DN sizing, carry bench). The CS/DN copy structure study measured the X stage's
       common term at 424 mV sigma, and the op-amp's input offset is 1.9 mV sigma (a listed miss,
       islora:miss:opamp_offset), which the ladder's noise gain multiplies by 12 to 33.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - rule taken into the plan
     - status
   * - 1
     - The Z units can't meet offset, gain matching and the 13 MHz pole at one current and area,
       once the X devices' own mismatch is counted.
     - `islora size csdn` must find one unit current and area that meets all three, X-device
       mismatch included, or change the copy structure (degeneration or offset cancellation).
     - still open (islora:case_unit_pole_offset). The CS/DN copy structure study measured it: the
       plan's class-AB units reach a 0.9 MHz pole, and degenerated class-A units reach 22 MHz and
       0.6 % gain sigma but 434 mV sigma of offset, 424 mV of it from the X stage's own devices.
       The CS/DN offset study then trimmed that term with a 6-bit current DAC on X, set once by a
       comparator on VOUT, to within one 56 mV step in 27 of 30 samples. The other three fell into
       a second, latched operating point of the X loop, which the circuit must rule out first.
   * - 2
     - The ac bench codes above 256 leave the ladder at 0, 1 or 255, so a bit-7 weight error of 11 %
       passes fint_linearity and the carry bench's lower limit.
     - The ac bench includes mid-ladder codes 319, 320, 383, 384, 447, 448 and one such set in a
       higher segment.
     - not built yet (islora:case_mid_ladder_codes)
   * - 3
     - The NMOS ladder saturates at Vov / (2 R_lad), about 1 uA at ss, -40 C, 1.62 V with 170 kOhm,
       so a full unit at code 255 clips, and every bench is small-signal there.
     - R_lad is also bounded so that the ladder's saturation current exceeds 2.4 uA with margin at
       that corner, and a +/-0.6 V transient bench runs at code 255.
     - the ladder part is fixed: `islora size ladder` sizes the unit at 4.5/8 um for 4.16 uA of
       saturation current (1.73 units) at ss, -40 C, 1.62 V, checked in ngspice by the ladder tests.
       The overdrive there is 0.19 V, not the plan's 0.35 V, so R_lad is 10.5 to 30 kOhm over the
       corners. The transient bench is not built yet (islora:case_ladder_saturation).
   * - 4
     - Between codes 3840 and 3841 bit 0's leg changes the noise gain by 1.96, which moves the gain of
       fifteen units by 2.4 LSB with a 70 dB op-amp.
     - The op-amp gain is sized well above the 70 dB row, and the carry bench gets 3840/3841 and
       similar pairs. The f_int part, which rests on f_t, is judged when those pairs run.
     - DC part fixed: one 510 kOhm leg on the virtual ground moves the gain at 100 Hz by 0.07 LSB of
       code 3841 at ss_hot_fastrc, with the op-amp schematic in C parallel RF (the review-case test,
       which holds it under 0.25 LSB). With the ladder as sized, 3 R_lad is 32 to 91 kOhm and the same
       step is 0.4 to 0.6 LSB, a listed miss (islora:miss:ladder_leg_loading). The carry_high bench
       holds 3840/3841 and the other pairs, but takes DNL from the gain at 100 Hz only; taken from
       f_int the case fails (row 11, islora:case_ladder_loading).

Findings of the review of the changed plan
------------------------------------------

The CS/DN copy structure and offset studies changed the plan (class-A units, a one-time trim, one
operating point for the X loop, a class-AB op-amp output), and the changed plan was read once more.
Row 15 is the second operating point that the offset study found, with its mechanism and the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 10
     - At VIN = VCM - 0.6 V the X device carries 0.3 uA and needs about 0.52 V of gate, but an
       NMOS-input error amplifier stops at its tail node and the PMOS follower adds 0.40 V, so X falls
       26 to 75 mV off Y at the input's peaks.
     - blocks swing_thd
     - The error amplifier has a low-threshold PMOS pair (pfet_01v8_lvt, 20/4 um, in its own well)
       and an NMOS mirror load of 8/8 um, so its output reaches 0.26 V where the N line needs it,
       and the follower (pfet_01v8_lvt, 40/0.5 um at 6 uA) adds only 0.33 V. A pfet_01v8 pair does
       not work at all here, because its threshold is near 1 V and its tail would need more than VDD.
       Project row x_tracking holds X - Y at VIN = VCM +/- 0.6 V to 6 mV.
     - CS/DN core at DC: X - Y is -3.9 and +2.5 mV at the peaks at ss_hot_fastrc, -3.3 and +1.3 mV at
       ff_cold (doc/csdn_study.rst). The startup bench prints x_error_peak_mv; its signoff rows wait
       for isl_integrator to be handed to signoff (integrator:spec:x_tracking).
   * - 11
     - Ladder legs on OUT tie the virtual ground to LREF through 1/(4 R_lad) to 1/R_lad, and at f_int
       that takes a first-order share of the current from C, up to 1.3 % at ff_cold.
     - fault escapes, blocks monotonic f_int
     - A ladder buffer keeps the ladder off the virtual ground; the carry bench takes DNL from f_int
       as well.
     - open (ladder buffer). Until it is built, fint_linearity fails at ff_cold (codes with no ladder
       leg selected sit more than 1 % above the best-fit line), and f_int is not monotonic beside the
       carries: it falls at 3840/3841, 2048/2049 and every step that adds a ladder leg without
       removing one, so dnl_carry_high taken from f_int fails at every corner
       (islora:case_ladder_loading). The carry benches take DNL from the gain at 100 Hz only.
   * - 12
     - With the legs on the virtual ground the 3840/3841 step at 100 Hz loses 3841 (NG - 1) / A0 LSB.
     - blocks dnl_carry_high if the op-amp's gain falls
     - Removed at the cause by the ladder buffer of row 11.
     - open (ladder buffer); with the legs on OUT the carry_high bench's least DNL of the gain at
       100 Hz is -0.0019 to -0.0032 LSB at the four corners (CS/DN study, "Benches solved once per
       deck")
   * - 13
     - A sine that starts at t = 0 leaves a decaying term as large as the output, and the swing bench
       started untrimmed.
     - blocks the swing rows, hides row 10
     - Every bench of isl_integrator starts with the trim search, one control-script fragment
       (`islora.measure.trim`). The swing bench discards the first 10 RF C.
     - trim: the carry and startup benches run it first (tests/test_carry.py runs the search on a
       stand-in against a hand calculation of the code). Swing bench: open (islora:case_ladder_saturation).
   * - 14
     - The output drive was budgeted at tt. At ss_hot_fastrc with R at 186 kOhm the current into C at
       code 4095 is about 62 uA, and DUMP carries 48 uA.
     - rework
     - The op-amp's output sources and sinks 65 uA; `make check-temperature` runs ac, swing and loop
       with the kit's ngspice library.
     - open (class-AB op-amp, islora:resistor_temperature)
   * - 15
     - The CS/DN offset study's X loop settled with X 120 mV or more off Y in three of thirty samples.
     - blocks operation
     - Two things were found (CS/DN latch study, studies/csdn_latch). Every latched point is not a
       circuit state: a P-side source resistor's node sits near -99 kV, past the pole of the kit
       model's voltage coefficient at about -340 V, where one res_xhigh_po with its MOSFET has a
       second root. Started from its operating point, the study's X loop also oscillates at about
       9.7 MHz with X swinging -111 to +46 mV, which no operating point shows. The new X loop has a
       low-threshold PMOS pair and a series RC on the amplifier's output, and settles at every corner
       in a step and after the supply ramp. The startup bench, which checks that the loop has one
       operating point, sets no .ic or .nodeset.
     - step and ramp: studies/csdn/xloop.py and the startup bench (doc/csdn_study.rst); the study's
       seeds 13, 20 and 24 settle within 10 mV (tests/test_integrator.py). Fresh operating points of
       the whole integrator landed on such non-physical points at some codes
       (islora:miss:integrator_second_state). The startup bench's DC sweeps met them at isolated
       points because ngspice solved every sweep point afresh; the sweep is now a transient (row 16).
       The CS/DN's source resistors are res_high_po now (row 16), and all 30 mismatch samples of the
       CS/DN core at tt settle inside the supply, where seed 25 put sxp at -28.4 kV before
       (tests/test_csdn.py). Every operating point of the benches now starts from the corner's nodeset
       (row 19), and the carry bench's 30 samples at tt ran without a void run, so the miss has left
       the list (CS/DN study, "Benches solved once per deck").
   * - 16
     - In a transient, a res_xhigh_po in series with a capacitor has a second root of each step's
       equations, kilovolts away, whenever the step exceeds about 2.2 R C: past 7.0/Efac volts the
       kit model's body resistance turns negative and its current tends to a constant of the wrong
       sign, which the capacitor's companion conductance 2C/h balances. Rc Cc (8.7 ns), Rz Cz (about
       10 ns) and Rd Cd (50 ns) against steps of up to 0.5 us. At tt the startup run's op-amp node nc
       jumped to -71 V and ran to -135 kV.
     - voids transient benches (startup now, swing and step later)
     - Rc, Rz and Rd are res_high_po, whose body is a plain resistor in the kit's combined library, so
       they have no such root. An NMOS Rc in triode with its gate on VDD was tried first, but its
       resistance spread 8.1 times over the corners and left the loop crossover at 14 MHz at
       ss_hot_fastrc (op-amp design notes, "Rc as a MOSFET"). A source node with only its resistor and
       the transistor's source capacitance has the same root, and with res_xhigh_po a P copy's source
       reached -2.6 kV at tt as the code bits switched and -3.4 kV at ss_hot_fastrc as VOUT slewed into
       its clip. The CS/DN's source resistors and its cascode lines' rcn and rcp are therefore
       res_high_po too, 0.35 um wide (CS/DN study, "The resistors"). The startup post script still
       voids a run with a net more than 0.5 V outside the supply.
     - the startup bench at tt on the schematic reads 0.25 mV after the ramp and 2.41 mV at the
       input's peaks, as it did with ideal resistors for Rc, Rz and Rd, and the supply ramp at tt
       with 0.25 us steps stays inside the supply (tests/test_integrator.py). The extracted op-amp
       with Rc of res_high_po keeps a worst margin of 62.7 degrees at ss_hot_fastrc (op-amp design
       notes, "Rc as res_high_po"). tests/test_startup.py plants a net at -28.6 kV on the stand-in.
       With every CS/DN resistor of res_high_po the startup bench runs at all four locked corners
       without a void run (x_error_peak_mv 2.27 to 4.00 mV), and the carry and carry_high benches
       of make check-benches pass at tt. R and RF stay res_xhigh_po, and with ngspice's default
       trtol of 7 a nominal carry run at tt put RF's inner joints near -1.4 kV after a trim bit
       changed. Every bench of isl_integrator now runs with trtol=1, and the root stays a listed
       miss (islora:miss:rf_transient_root).

Findings of the review of the solving rules
-------------------------------------------

The plan changed how the benches of isl_integrator solve (one load a deck, a nodeset of the analog
nets, checks after every solve, a startup bench of one transient) and moved the compensation
resistors to res_high_po, and the changed plan was read once more. The figures in the last column
come from the runs of the CS/DN study, "Benches solved once per deck".

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - A startup bench without a nodeset that starts a DC sweep from a fresh operating point always
       steps, so with the new checks its rows could never pass. With only VDD and IBIAS ramping, VCM,
       DUMP and LREF sit at 0.9 V over VDD = 0 at t = 0, past the 0.5 V guard.
     - blocks startup, x_tracking
     - One transient a run. VDD, IBIAS, VCM, DUMP, LREF and VIN ramp from 0 together, and each
       digital input is VDD times a level source, so the code, CAL and trim bits rise with the supply.
       The transient starts from the zero state with uic and solves no operating point at all:
       solved, that state stepped in 29 of 30 samples at ss_hot. At code 4095 the trim search and a
       slow VIN sweep to VCM - 0.6 V, VCM + 0.6 V and back follow in the same run, at the corners
       with nominal devices.
     - startup bench (tests/test_startup.py on a stand-in). Nominal runs at tt, ss_hot, ff_cold and
       ss_hot_fastrc read x_error_mv 0.27, 0.11, 0.83 and 0.60 mV and x_error_peak_mv 2.42, 2.27, 3.29
       and 4.01 mV, 30 samples at tt 0.16 to 3.58 mV, none void.
   * - 18
     - A nominal nodeset steers every mismatch sample toward the nominal state, and the startup bench
       powered up only the tt samples, so a sample at ss_hot with another state would pass the carry
       rows unseen.
     - hides a fault
     - The startup bench runs the 30 samples at ss_hot as well, under the project row startup_ss_hot.
     - 30 startup samples at ss_hot read x_error_mv 0.01 to 3.39 mV, none void. The row waits for
       isl_integrator to be named in signoff (islora:integrator_in_signoff).
   * - 19
     - ngspice only warns about a nodeset on a net that does not exist, so a renamed net makes the
       nodeset partial, which once converged on VOUT = 1.798 V with RF at -277 V. Trim trials move
       VOUT far from the nominal nodeset, and the solve that writes the nodeset was unchecked.
     - hides a fault
     - The warning voids the run (islora.measure.solve). `islora nodeset` writes each corner's nodeset
       from a power-up, trim search and settle in the startup bench's deck and a checked operating
       point at code 4095. It leaves out the nets that follow the code or the trim bits and keeps the
       comparator's nets at CAL low, without which every code stepped at ss_hot_fastrc. The carry
       bench runs the trim search as a transient from its operating point at code 0, where VOUT sits
       near VCM whatever the mismatch, and reads the untrimmed offset at the end of the first trial,
       so no operating point is solved with VOUT on a rail.
     - tests/test_solve.py checks the rules against ngspice's own wording, and tests/test_nodeset.py
       keeps the partial nodeset as a case: on the current netlist it needs gmin stepping (1,506
       iterations), which voids it. The 30 carry samples at tt went through every trim trial with
       no void run, each code in at most 45 Newton iterations.
   * - 20
     - At 2.5 s a solve, 64 carry runs take 85 CPU minutes, and the untrimmed offset at every code
       doubled the solves, so CI on two cores would run near two hours.
     - blocks CI
     - The decoder netlist has 200 devices where it had 376, the CS/DN's source resistors are
       res_high_po, a carry run loads once and solves 13 operating points from the nodeset, the pairs
       beside the carries moved to the carry_high bench, and a startup sample stops after its power-up.
       Each run prints its loads, resets, operating points and largest Newton count, and
       `make check-benches` fails a run over the budget.
     - a carry run takes 32 to 62 CPU s and a startup sample 10 to 26 s, so the 64 and 64 runs of the
       rows need about 65 CPU minutes. Two-core CI wall time is measured at each landing that adds a
       bench: .ci/run on a clean clone pinned to two cores of the eight-core machine took 635 s at
       the landing that added carry_high.
   * - 21
     - A class-AB control of low-threshold devices around regular output devices leaves the floating
       PMOS at 2 VSG(lvt) - VSG(pfet_01v8), between -0.26 and +0.26 V over the corners, and regular
       output devices need 1.75 to 1.91 V at ss, -40 C.
     - blocks supply
     - The whole class-AB loop is low-threshold, the lower stack in its own n-well, with the
       quiescent spread checked over 30 samples.
     - open (islora:opamp_class_ab)

Figures of the plan that the project's runs correct
---------------------------------------------------

The mismatch tables (`islora tables`, 200 seeds at tt) give A_VT of 3.5 mV um for one nfet_01v8 and
6.1 mV um for one pfet_01v8, and they reproduce the plan's table of pair sigmas within 7 %. The
plan's "A_VT near 4.6 mV um for one device" is the figure of a pair, which is larger by the square
root of two, so gate areas that the plan derives from it are up to twice what is needed. The CS/DN
sizing must start from the tables.

`islora size passives` puts f_int(4095) at 516 kHz at ss_hot_fastrc by the kit's equations, where the
plan has 452 kHz. The plan's figure, like signoff's decks, leaves out the temperature coefficient of
the res_xhigh_po body (about -0.25 % per degree), which lowers R by 13 to 15 % at 85 C. signoff writes
the kit's combined library into its decks, and there the body takes tc1 and tc2 from the model card of
a behavioural resistor, which ngspice does not apply. The kit's ngspice library puts them on the
instance, where ngspice applies them. One 1.41 by 85.05 um resistor reads 125.7 kOhm at 27 C with
either library, and at 85 C it reads 116.1 kOhm with the ngspice library and 125.7 kOhm with the
combined one. Note that the ngspice library's body tc1 is -1.47e-3 against ngspice's default tnom of
27 C, where the combined library's card and the kit's equations have -1.47e-3 - 5e-7 rs against 25 C.
The ngspice library therefore lowers R by 7.6 % at 85 C, and it puts f_int(4095) at ss_hot_fastrc
at 487 kHz with the stand-in CS/DN and op-amp.

The kit's sf section makes nfet_01v8 fast and pfet_01v8 slow (ID/W at L = 0.15 um and 0.9 V: nfet 62.7
against 49.0 uA/um at tt, pfet 4.6 against 9.1), the opposite of what the library's header says of
it, and fs the reverse (gm/ID tables of `islora tables`). The crossings study must name its skewed
corners by what the devices do.

`islora size ladder` finds 0.19 V of overdrive on the ladder devices at ss, -40 C, 1.62 V with the
p-well at LREF, where the plan has 0.35 V. Keeping 2.4 uA in the linear region there puts R_lad at
10.5 to 30 kOhm over the corners, so the noise gain 1 + RF / (3 R_lad) is 12 to 33 rather than 3 to 4,
and the op-amp's offset reaches VOUT multiplied by that.
