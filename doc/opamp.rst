The op-amp, isl_opamp
=====================

isl_opamp is the integrator's two-stage Miller op-amp. The first stage is a folded cascode with an
NMOS input pair, as in the reference paper's op-amp (Márquez et al., Section 2.1.1), and the second
is a common-source NMOS stage with a PMOS current-source load. Rc (res_high_po) in series with Cc
(cap_mim_m3_1) compensates the loop. The plan now asks for a class-AB output stage, to bring the
integrator inside the supply row. Its first study is recorded below ("A class-AB output: first
study"), and isl_opamp is still the class-A op-amp described here.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - notes
   * - INP, INN
     - input
     - OUT is in phase with INP; in the integrator INP sits on VCM and INN is the virtual ground
   * - OUT
     - output
     - drives C, RF and the next stage's 100 kOhm in parallel with 5 pF. OUT must carry at least
       5 pF, the load for which the margins below are given: with no load the loop is unstable at
       fast transistors, -40 C, 1.98 V and high passives.
   * - IBIAS
     - input
     - 2 uA sunk into the diode m0
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Circuit
-------

Every current is a whole multiple of IBIAS, copied by identical unit devices, so the mirrors keep
their ratios over the corners.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - current
   * - m0, mt, mb2, mb4, mb8
     - NMOS unit mirror from IBIAS (mt is ten units)
     - 2 uA a unit, 20 uA tail
   * - m1, m2
     - input pair, each split in two for the common-centroid layout
     - 10 uA each
   * - m3, m4, mb7
     - PMOS fold sources, eight long units each (L = 4 um), mirrored from the diode mb7
     - 16 uA each
   * - m12, mb1, mb5
     - PMOS unit mirror of the second stage and the NMOS cascode bias (m12 is 55 units)
     - 110 uA second stage
   * - m5, m6 and m7, m8
     - PMOS and NMOS cascodes of the folded branch
     - 6 uA
   * - m9, m10
     - NMOS mirror of the folded branch, a low-voltage cascode mirror with its gate on o1m
     - 6 uA
   * - mb3, mb6
     - long diodes that set the cascode gates (vbpc, vbnc) one saturation voltage plus 0.15 V
       above what the cascodes need
     - 2 uA each
   * - m11
     - second stage
     - 110 uA

The fold sources have a diode of their own because their mismatch, referred to the input, is the
largest offset term, and long devices make it small, while the second stage's 55 load units stay
short to keep their area and their capacitance at OUT down. The supply current is 152 uA by the
mirror ratios, IBIAS included. The plan's budget gave the op-amp about 128 uA, so the CS/DN is left
with about 48 uA of the 200 uA row, against the 52 uA that the plan estimates for it. The second stage carries the extra current because the second pole sets the phase
margin with the 5 pF load and the integrator capacitor hanging on OUT.

Sizing
------

``islora size opamp`` reads the gm/ID tables of ``islora tables`` and writes design/opamp.toml. Each
role has a length and a gm/ID (for example the input pair at L = 1.5 um and gm/ID = 20, the second
stage at L = 0.25 um and gm/ID = 14), and the width follows from ID/W at that bias. The cascode bias
diodes get the width that gives the needed VGS at 2 uA.

The loop is then predicted with a modified nodal model of the loop bench: the folded branch, the
mirror path as two poles, o1, the Rc/Cc node and OUT, with C, RF, the load to VCM, the 100 ohm VCM
source and the CS/DN stand-in at the virtual ground. The model applies Tian's two injections at OUT,
so its phase margin is the same quantity as the bench's. Device capacitances come from the tables,
junctions are estimated at 1 fF per um of width, and the wiring of the drawn cell is added per node
from signoff's extraction of the first layout. Cc and Rc are then searched for a worst-corner margin
of 61 to 66 degrees with f_t of at least 27.5 MHz at ss_hot_fastrc. f_t is the loop crossover
divided by the high-frequency feedback factor C / (C + C_vg + C_in), about 0.85, and the 10 % on top
of 25 MHz covers the model reading the crossover high. Among the designs that qualify, the shortest
Rc wins, so the margin leans least on the nulling zero and on the resistor's spread.

Predictions (design/opamp.toml) against the extracted cell in signoff's loop bench
(``signoff run signoff/integrator.toml``, figures in build/signoff/integrator/spec/loop/CORNER/post.log):

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain, predicted / extracted (dB)
     - loop crossover, predicted / extracted (MHz)
     - phase margin, predicted / extracted (deg)
     - phase margin with Cc halved, predicted / extracted (deg)
   * - tt
     - 104.9 / 107.1
     - 29.3 / 26.7
     - 69.2 / 69.9
     - 43.1 / 42.2
   * - ss_hot
     - 100.9 / 104.8
     - 24.0 / 21.5
     - 72.5 / 73.4
     - 46.9 / 46.5
   * - ff_cold
     - 108.7 / 107.5
     - 36.8 / 33.7
     - 66.0 / 66.0
     - 39.5 / 37.1
   * - ss_hot_fastrc
     - 100.2 / 104.1
     - 23.5 / 21.5
     - 62.5 / 62.7
     - 35.4 / 34.4

The extracted margins with Cc halved come from signoff's fault run (build/signoff/integrator/faults/
cc_halved/run). At ss_hot_fastrc the extracted crossover of 21.5 MHz is an f_t of 25.2 MHz, with the
feedback factor of 0.85 that the model gives there. The DC gain is the loaded op-amp gain
abs(vout / (v+ - v-)) at 1 Hz, least over the three codes of the bench.
The tests compare the prediction without the wiring with ngspice on the netlisted schematic at tt
(phase margin within 8 degrees, crossover within 25 %, supply current within 5 %).

Rc as res_high_po
-----------------

Rc is a res_high_po of the kit's narrowest fixed width, 0.35 um, and 7.30 um long. In a transient, a
res_xhigh_po in series with a capacitor has a second, non-physical root of each step's equations
(design review, row 16), because the body of its model falls to zero at some tens to hundreds of
volts. The body of res_high_po is a plain resistor in the kit's combined library, so Rc has no such
root. Every resistor of the CS/DN is res_high_po for the same reason (CS/DN study, "The resistors"),
and R and RF stay res_xhigh_po.

The sizing reads Rc from ``high_po()`` in islora/devices/passives.py, which follows the kit's model
card and corner parameters: 325 ohm per square (277 low, 370 high), one head of 345.8 ohm um over the
width, the narrow-width term below 0.69 um, and a width that the process corner's poly bias moves by
11 nm at ss and ff. Its temperature coefficient is +0.514e-3 per degree against 30 C, and ngspice
applies it, where the res_xhigh_po body loses about 0.25 % per degree in the kit's equations and
nothing in signoff's decks. The passives tests hold ``high_po()`` to ngspice within 1e-5 at tt,
ss_hot and ff_cold. The search is unchanged, with Rc's length in steps of 0.1 um (about 100 ohm), and
it keeps Cc at 21.5 um. The kit's generator draws the body in steps of 10 nm, so no length between
them is asked for.

.. list-table::
   :header-rows: 1

   * - corner
     - Rc, res_high_po 0.35 by 7.30 um (kOhm)
     - old Rc, res_xhigh_po 1.41 by 6.40 um, in signoff's decks (kOhm)
   * - tt
     - 8.23
     - 9.50
   * - ss_hot
     - 9.34
     - 10.91
   * - ff_cold
     - 7.08
     - 8.08
   * - ss_hot_fastrc
     - 7.01
     - 8.07

The search places Rc where the old sizing did at ss_hot_fastrc (7.01 against 7.04 kOhm by the
kit's equations), but the old cell was simulated with 8.07 kOhm there. The lower Rc moves the
nulling zero up, so the extracted crossover at ss_hot_fastrc fell from 22.8 to 21.5 MHz, and f_t
from 27 to 25.2 MHz, just above the 25 MHz target. The worst margin is 62.7 degrees at
ss_hot_fastrc, inside the design target of 60 to 68 degrees, and Cc halved still takes every corner
below the specification's 55 degrees (the table above, from ``signoff run signoff/integrator.toml``).

Note that the loop bench solves a fresh operating point, which can land on a root of the bench's own
res_xhigh_po RF and load. With Rc at 7.27 um it did so at ss_hot_fastrc (VCM's node at -85 V and OUT
at 10.8 V), although Rc carries no DC current, while 7.25, 7.26, 7.28, 7.29, 7.30 and 7.40 um all
solved to the physical point.

Layout
------

``islora layout`` writes Magic Tcl from design/opamp.toml and runs Magic for the GDS. NMOS devices
form the bottom row and PMOS devices the top row in one n-well, each device in its own guard ring,
with a channel of metal-2 tracks between the rows, one per net, and metal-3 drops to the devices.
The input pair is placed ABBA. Cc sits at the right end, with its bottom plate on OUT in metal 3 and
its top plate in metal 4, and no other metal 3 or 4 crosses it. Every port is labelled on its metal-2
track at the left edge. The cell is 10,450 um2 (signoff's isl_opamp.area_um2) and clean in DRC (the
kit's KLayout deck and Magic's full rules) and LVS.

The floorplan is simple rather than tight, and the long channel adds about 25 fF to each inner node.
That costs about 6 degrees of margin, which the sizing includes, with the wiring taken from the
first layout's extraction. A tighter
placement of the folded branch is the first thing to improve.

A class-AB output: first study
------------------------------

The architecture's Op-amp section now asks for a class-AB push-pull second stage, so that the op-amp
draws 100 uA or less with its bias, sources and sinks 65 uA with OUT 0.6 V from VCM at 1.62 V, and
keeps f_t at 25 MHz or more and a margin of 60 to 68 degrees at the worst locked corner. This section
records the first attempt. It was made outside CI, at schematic level; isl_opamp above is unchanged.

The floating class-AB control of Monticelli's kind, two complementary transistors between the output
gates biased by stacks of two diodes, was not built. Its PMOS stack puts the output device's VSG and
the floating PMOS's VSG in series below VDD. The gm/ID tables give pfet_01v8 a VSG of 0.95 to
1.06 V at tt (L = 0.25 to 0.5 um, gm/ID = 12 to 14) and 1.10 to 1.19 V at ff_cold, so two of them
exceed 1.62 V at ss_hot and 1.8 V at tt. Low-threshold PMOS devices would fit, but the tables have no
pfet_01v8_lvt yet (signoff/pending, islora:miss:csdn_lvt_tables).

What was built instead is a current-mode control, in the study patch studies/opamp_ab/class_ab.patch:

* o1 drives the PMOS output m12, 24 units, directly.
* A sense unit m13 with the same gate takes its current from a sink of two IBIAS units (m15).
* The rest of that current flows through the PMOS diode m16.
* m17 mirrors it into the NMOS diode m14, and the NMOS output m11 is 24 copies of m14.

A rising o1 thus turns m12 down and m11 up. With no load, both carry
I_Q = K_N K_P I_A / (K_N + K_P) = 48 uA, which the bias current and the mirror ratios set at every
corner. The class-A load's bias diode mb1, mb2 goes, and mb5 copies the fold sources' diode.

The patch's ``islora size opamp`` predicts every figure from the tables. The figures measured here
come from ``python studies/opamp_ab/bench.py DESIGN FOLDER CORNER``, which runs signoff's loop bench
on the netlisted schematic and two operating points. The design file is the one the patch's sizing
writes (the op-amp study's README).

.. list-table::
   :header-rows: 1

   * - corner
     - I_Q, predicted / ngspice (uA)
     - supply with IBIAS, predicted / ngspice (uA)
     - phase margin on the schematic, predicted / ngspice (deg)
     - loop crossover on the schematic, predicted / ngspice (MHz)
     - phase margin predicted with the first layout's wiring (deg)
   * - tt
     - 47.8 / 49.4
     - 93.7 / 94.5
     - 58.4 / 60.4
     - 30.3 / 29.4
     - 42.8
   * - ss_hot
     - 47.2 / 47.8
     - 93.1 / 92.6
     - 60.7 / 65.1
     - 22.3 / 24.2
     - 48.3
   * - ff_cold
     - 48.3 / 51.4
     - 94.2 / 96.7
     - 53.6 / 54.5
     - 44.1 / 37.2
     - 34.1
   * - ss_hot_fastrc
     - 47.2 / 47.8
     - 93.1 / 92.6
     - 48.8 / 54.5
     - 23.7 / 24.4
     - 36.9

The DC gain reads 106.2 to 107.5 dB in ngspice. The op-amp was also run inverting with a gain of -1,
with OUT at VCM +/- 0.6 V and 65 uA drawn from or pushed into OUT. RF adds 6 uA. The virtual ground
then moved by 0.04 mV or less at every corner. The first op-amp, run the same way at ss_hot, read
0.02 mV, so this run does not tell the two apart at 65 uA. The patch predicts the largest sink as
81 to 87 uA (K_N times I_A) and the source as several hundred uA. Neither limit was measured.

Over 30 mismatch samples at tt (``bench.py DESIGN FOLDER --samples 30``), the quiescent current read
50.3 uA on average with a sigma of 12.4 uA, from 17.6 to 74.3 uA. The sink I_A less the sense
current leaves about half of I_A in m16, so each mismatch in m13, m15, m16 and m17 counts about twice
there before m11 copies it 24 times; which device dominates was not separated. Such a spread alone
rules this sizing out.

So the control sets the nominal quiescent current within 7 % of the prediction at every corner, and the supply fits the
target with 3 to 8 uA to spare. The margin does not fit. On the schematic it is 54.5 degrees at
ff_cold and ss_hot_fastrc, below both the 60-degree target and the 55-degree row. With the wiring of
the first layout the model loses another 12 to 20 degrees. Two causes show in the nodal model:

* Half of the output transconductance passes two poles of the control loop. At q, 23 uS drives about
  43 fF with the drawn wiring (86 MHz). At nb, 31 uS drives 40 fF (122 MHz).
* The PMOS output puts 52 fF of gate on o1, where the class-A driver put 14 fF. With Rc this lowers
  the pole at o1.

Variants were scanned in the model (build/explore, not committed). Each result below is the worst
corner's margin at the f_t target with the drawn wiring:

* without the wiring of q and nb: 44 degrees;
* K = 12 with I_A = 8 uA, which spends 100 uA: 43 degrees;
* a feed-forward capacitor of up to 0.5 pF from o1 to nb: 39 degrees.

With both output devices' transconductance moved onto the PMOS output, an ideal control that costs
no phase, the model reaches 58 degrees at the first op-amp's Cc and Rc.

A next attempt needs control nodes that carry more current, or fewer nodes in the NMOS path, paid for
by a leaner first stage. Failing that, it needs low-threshold floating devices with their tables. It
also needs a layout whose q and nb nodes stay local. isl_opamp stays class-A until then (signoff/pending,
islora:opamp_class_ab).

Rc as a MOSFET
--------------

In a transient step, the kit's res_xhigh_po has a second root wherever it sits in series with a
capacitor (design review, row 16). The first op-amp's Rc with Cc is one such place. An NMOS in triode
has no such root. The study patch studies/opamp_ab/triode_rc.patch therefore makes Rc an nfet_01v8
with its gate on VDD and no DC current, and searches its width and length with Cc.

Its resistance follows VDD - V(o1) - V_T, and the overdrive is small at 1.62 V. A 2 by 0.5 um device
with its source at o1 reads as follows in ngspice (operating points in build/explore/triode):

* 4.41 kOhm at tt;
* 15.5 kOhm at ss_hot;
* 1.92 kOhm at ff_cold.

That is a spread of 8.1 times. The tables predict 3.85, 12.6 and 1.73 kOhm, and the res_xhigh_po Rc
of the same deck reads 8.1 to 10.9 kOhm.

The patch's sizing chose W/L = 2/0.5 with Cc at its 30 um limit. ngspice on that schematic gives:

* tt: a loop crossover of 14.1 MHz and 83.9 degrees;
* ff_cold: 17.2 MHz and 78.4 degrees;
* ss_hot_fastrc: 14.3 MHz and 86.3 degrees.

The f_t target at ss_hot_fastrc is missed by almost half. The model predicts 33.7 MHz there, with
the triode resistance at 12.6 kOhm, so it does not hold for this Rc.

A gate bias that tracks the output device, a replica diode with a second diode above it, puts two
NMOS VGS in series and leaves about 0.15 V for its current source at 1.62 V. It was not tried,
because Rc became a res_high_po (Rc as res_high_po, above).

Swing
-----

The swing bench (benches/swing.spice, made by ``islora schematic`` from the loop bench's template and
post script ``islora.measure.swing``) is the loop bench's network at code 4095. It is driven by a sine
current at f_int(4095) at tt, 339.4 kHz. The current's amplitude is what 0.6 V at VIN gives through
the sized R at tt: 16 x 0.6 V / 250 kOhm, 38.4 uA.

The deck first takes an AC point at that frequency. Its transient then steps at 10 ns or less, below
the 2.2 Rc Cc where an Rc of res_xhigh_po had its second root (design review, row 16). It discards the
first 0.4 ms, where the DC term of a sine that starts at t = 0 decays with RF C, and keeps the last
20 whole periods. A run is void if OUT or the op-amp's Rc/Cc node nc leaves the supply by more than
0.5 V. The post script fits a constant and five harmonics to those samples by least
squares. It compares the fundamental with the AC transimpedance times the drive (gain_err_pct) and
gives the total harmonic distortion (thd_pct).

The figures below come from signoff's extracted cell (``signoff sim signoff/integrator.toml swing``).
``signoff run`` prints them under two stretch rows of the project, opamp_swing_gain (within +/- 1 %)
and opamp_swing_thd (1 % or less). These rows gate nothing, because the swing rows of the
specification belong to the integrator's own swing bench.

.. list-table::
   :header-rows: 1

   * - corner
     - fundamental at OUT (V)
     - gain error (%)
     - THD (%)
   * - tt
     - 0.600
     - -0.0014
     - 0.013
   * - ss_hot
     - 0.535
     - 0.0002
     - 0.022
   * - ff_cold
     - 0.679
     - -0.0024
     - 0.008
   * - ss_hot_fastrc
     - 0.679
     - -0.0018
     - 0.057

The OUT swing follows C at each corner (high at ss_hot, low at ff_cold and ss_hot_fastrc).
The class-A stage then carries 110 uA against the 38 uA that C takes at the peak, plus the load and
RF. The bench's tests check two things:

* The fit reads a hand-made waveform of known fundamental and harmonics to 1e-7.
* With the linear stand-in op-amp, the bench reads under 0.01 % in both figures.

What is not covered yet
-----------------------

The loop bench draws C and RF as `islora size passives` sizes them (18 MIM units, eight res_xhigh_po
segments), and uses a stand-in for isl_csdn (4.6 pF at the virtual ground, and 300 kOhm to LREF at
code 4095). The real cell will change the load at the virtual ground, so dc_gain and phase_margin
are judged again when it exists. Noise is not measured, and large swings only at code 4095 (Swing, above).

The input offset is 1.9 mV sigma over 30 mismatch samples at tt (the offset test of the sizing
tests, 30 followers in one deck), where the plan's offset budget has 1 mV. The first sizing, with
fold-source units of 0.55 by 0.5 um and the pair at L = 0.5 um, gave 9.5 mV, which is why the fold
sources are now long devices on a diode of their own and the pair is at L = 1.5 um. The input pair
is now the largest term. With the ladder's noise gain of 12 to 33 even 1.9 mV reaches 23 to 63 mV
sigma at VOUT, so it stays a listed miss against the plan's budget.
