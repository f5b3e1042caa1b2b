CS/DN offset study
==================

Question and answer
-------------------

How can the common offset term of the degenerated class-A X stage (point a_b3p5_v0p3 of the copy
study) be brought well under 100 mV sigma at VOUT, for code 4095 and VIN = VCM?

A one-time trim does it. A 6-bit offset-binary current DAC on X, set by a successive-approximation
search on a small comparator's reading of VOUT - VCM, trimmed 27 of the 30 samples to between
-58.5 mV and +0.1 mV, which is the DAC's one LSB (56 mV at VOUT). In the other three samples the
bench's X loop fell into its latched DC solution during the code sweep, so their figures (-890 mV,
+889 mV and -220 mV) are not valid measurements of the trim, and the bench must be fixed before
the trim counts as a pass. Drawing the X stage's N and P branches as unit cells in parallel
reduces the term as expected but costs 3.5 uA and a smaller R per cell, and at 16 cells the offset
is still 175 mV sigma and 381 mV at its largest.

All figures were measured with ngspice 45 on the benches in studies/csdn_offset/. Figures marked
as estimates are calculations.

The bench
---------

Every bench contains the X stage and the 16 units of a_b3p5_v0p3, reused from the copy study's
deck writer (I_B = 3.5 uA, 0.3 V across each res_xhigh_po source resistor, nfet_01v8 copies of
4/1 um, pfet_01v8 sources of 4/4 um, PMOS follower on the N gate line). The 16 unit outputs are
tied to the virtual ground, which isl_opamp holds with RF = 1 MOhm and a 100 kOhm load to VCM, so
the bench is the integrator at DC with code 4095 and VIN = VCM. The mismatch samples are decks of
the tt_mm models with `.option seed=N` for N = 1 to 30, one sample a deck. The kit draws every
instance independently, so the op-amp, the comparator and the DAC carry their own mismatch too.

VOUT clips about 0.89 V from VCM, so we also give RF times the sum of the unit currents, which is
the offset that an unclipped output would show. A second bench holds the unit outputs at VCM with
sources, as in the copy study, and gives the pole of the current gain at tt and ss_hot_fastrc.

The following elements are still ideal: the tails of the error amplifier and the comparator, the
follower and I_B sources, the DAC's two 28 nA references, RF and the load, and the switch gate
drivers, which stand for the trim register.

Structures
----------

X cell arrays
~~~~~~~~~~~~~

The X stage's N and P branches are drawn as M unit cells in parallel, each a copy of a unit with
its own source resistor and at the unit current, and R is split into M equal strings, so each cell
carries I_R/M and every unit still copies one cell. The random part of the X branches then falls
as the square root of M. R drops to 250 kOhm/M, so the VIN driver must deliver M times the current
(plus or minus 9.6 uA at M = 4 and 38 uA at M = 16 for VIN = VCM +/- 0.6 V) while each cell sees
the same current range as before. The supply current grows by 3.5 uA a cell.

Common centroid can't help in these benches, because the kit's mismatch is a random draw per
instance with no gradient. Centroid removes gradients in silicon, but the random term shown here
falls only with area.

One-time trim
~~~~~~~~~~~~~

A current DAC trims the X stage's P branch. Bit k switches 2^k pfet_01v8 cells of 1/4 um (3.5 nA
each, I_B/1000) between X and DUMP through a pair of minimum pfet_01v8 switches, and 32 nfet_01v8
cells of the same size always sink from X, so the range is centred. Both are mirrored from
28 nA references. A current into X is copied by every unit, so one LSB moves VOUT by 16 times RF
times 3.5 nA, which is 56 mV.

The comparator is a five-transistor amplifier (nfet_01v8 pair 10/4 um, pfet_01v8 load 4/8 um,
1 uA tail) followed by an inverter, with VOUT on one input and VCM on the other. With VIN at VCM
and D = 4095 the search sets each bit from the top and keeps it while VOUT stays below VCM, so
the residual lies between one LSB below VCM and VCM. In the bench the comparator output is
recorded for every code by two dc sweeps of the code, out from the middle, and the search is
applied to the recorded decisions. The sweeps were used because a fresh operating point at a far
code lands on the X loop's latched solution more often than a sweep does.

Results
-------

=============================  ==========  ==========  ==========  ===============
figure                         x1          x4          x16         trim6
=============================  ==========  ==========  ==========  ===============
X cells (N and P each)         1           4           16          1
R                              250 kOhm    62.5 kOhm   15.6 kOhm   250 kOhm
VOUT offset sigma              404 mV      218 mV      175 mV      237 mV (note 1)
VOUT offset, largest           889 mV      540 mV      381 mV      890 mV (note 1)
RF times unit sum, sigma       428 mV      218 mV      175 mV      488 mV untrimmed
RF times unit sum, largest     1,074 mV    540 mV      381 mV      1,062 mV untrimmed
samples clipped                3           0           0           2
X-to-Y term sigma              48 mV       60 mV       68 mV
pole at tt                     25.2 MHz    38.1 MHz    47.6 MHz    24.7 MHz
pole at ss_hot_fastrc          23.0 MHz    34.9 MHz    43.3 MHz    22.5 MHz
peaking at ss_hot_fastrc       6.0 dB      2.1 dB      0.6 dB      5.8 dB
CS/DN supply current at tt     68.9 uA     79.4 uA     121.3 uA    69.2 uA
comparator supply current                                          1.0 uA
=============================  ==========  ==========  ==========  ===============

Note 1: 27 samples trim to -58.5 mV to +0.1 mV (mean -27 mV). Seeds 13, 20 and 24 give 889, -890
and -220 mV, each on a false DC solution in which a res_xhigh_po source resistor sits near 100 kV
from its rail, past the pole of the kit model's voltage coefficient. With a copy of the resistor
whose voltage term is clamped at 10 V, the three samples trim to -26.1, -13.6 and -43.3 mV (CS/DN
latch study, studies/csdn_latch). x1 clips in 3 samples, so its VOUT figures are clipped and RF times the unit
sum is the figure to use. The trim point's untrimmed figures are estimates over the 27 valid
samples, taken as the measured residual plus the code's distance from 32 times the measured mean
step of 55.6 mV, because the direct reading at code 32 clips or sits on the latched solution in
several samples. The op-amp draws 150 uA in every bench and is not counted in the CS/DN column.

Commands: `run.py x1`, `run.py x4`, `run.py x16`, `run.py trim6`, each leaving
build/studies/csdn_offset/<point>/summary.json. The trim6 summary also holds every sample's code,
its untrimmed offset and the trimmed offset with the same code at -40 C and 85 C.

The arrays behave as the copy study predicted. At 16 cells the X branches still give about 150 mV
of the 175 mV (estimate, taking out the 68 mV X-to-Y term and the units' 56 mV in quadrature),
and the X-to-Y term, 64 times the error amplifier's offset, is now a third of the total. Reaching
well under 100 mV needs 64 cells or more, which is 220 uA more current and R of 3.9 kOhm
(estimate), so the arrays are not an option. The pole rises with M because the cells add gm at X.

The trim removes every offset term at code 4095 at once, including the X-to-Y term, the units' own
mismatch and the op-amp's offset, because it reads VOUT itself. The DAC and switches add nothing
visible to the pole (24.7 against 25.2 MHz at tt, 22.5 against 23.0 MHz at ss_hot_fastrc). The
codes of the 27 valid samples run from 13 to 51, so the largest common term used 19 LSB (about
66 nA a unit) of the 32 LSB either side, and 6 bits of 3.5 nA cover about 3.7 sigma of the 488 mV
spread (estimate). Measured DAC steps at VOUT run from 6.6 to 85.6 mV over all samples, so the DAC
is monotonic but its binary carries are uneven, which the search tolerates.

With the 27 C code held, the 27 valid samples give 30 mV sigma and 123 mV at the largest at
-40 C, and 20 mV sigma and 59 mV at the largest at 85 C (tt_mm, same seeds), so the trim holds
over temperature inside the 300 mV row.

Cost of the trim (estimate from the drawn sizes):

=========================  =============================================  ==========
part                       contents                                       area
=========================  =============================================  ==========
DAC                        111 cells of 1/4 um, 12 switches               about 1,100 um2
comparator                 pair, load, inverter                           about 400 um2
register and search logic  6 flip-flops and control, standard cells       300 to 500 um2
=========================  =============================================  ==========

The DAC draws about 0.3 uA (measured, 69.2 against 68.9 uA), and the comparator 1 uA during
calibration only. The search needs about five time constants of RF C (30 us) per bit, or about
1 ms in all (estimate). The code must be held in a 6-bit register for as long as the block runs,
and the block's ports gain a calibration request and a clock (or a TRIM[5:0] input, if the chip
keeps the code). During calibration VIN must sit at VCM and D at 4095.

Recommendation for `islora size csdn`
-------------------------------------

We recommend keeping the single-cell X stage of a_b3p5_v0p3 and adding the 6-bit trim on X, with
an LSB of I_B/1000 and a range of plus or minus 32 LSB. The sizing step should predict the common
term's sigma from the mismatch tables and choose the LSB so that the range covers about 4 sigma
and one LSB stays under 60 mV at VOUT. Before the trim is adopted, the latched solution of the
X loop must be dealt with in the bench and checked in the circuit, because three samples here
show that it can be reached.

Not done
--------

The following was not covered by this study:

* the X loop oscillates at about 9.6 MHz in a transient from its operating point (CS/DN latch study)
* no transient of the calibration with C in place, no comparator noise and no settling check
* no auto-zeroed X amplifier and no replica branch that cancels the term continuously
* no X array of 64 cells, and no layout of the DAC, comparator or register
* mismatch at tt only, 30 seeds
