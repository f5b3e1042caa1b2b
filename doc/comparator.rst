The trim comparator, isl_comparator
===================================

isl_comparator tells the successive-approximation trim search whether VOUT is above VCM. It is a
five-transistor amplifier with a mirror load, followed by a NAND with CAL and an inverter. The
search reads CMP from an operating point at the end of every 150 us bit, so the cell only has to
give a correct DC decision, and it is switched off by CAL once the trim code is found.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP
     - input
     - wired to VOUT, anywhere from VSS to VDD
   * - INN
     - input
     - wired to VCM (VDD/2)
   * - CAL
     - input
     - CMOS, high turns the comparator on
   * - CMP
     - output
     - CMOS, high while INP is above INN, valid with CAL high; held low with CAL low
   * - IBIAS
     - input
     - the gate net of the op-amp's bias diode m0 (nfet_01v8, 4.35/2 um, 2 uA); no current is drawn

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W/L (um)
   * - mt
     - tail, nfet_01v8 copy of the op-amp's IBIAS diode, same length
     - 2.26/2
   * - ms
     - CAL switch in series with the tail
     - 1/0.5
   * - m1, m2
     - nfet_01v8 input pair, INP on m1 (diode side of the load), INN on m2
     - 10/4
   * - m3, m4
     - pfet_01v8 mirror load, m3 diode-connected
     - 4/8
   * - mu
     - pfet_01v8 pull-up of the amplifier's output, on with CAL low
     - 0.42/0.5
   * - mna, mpa
     - NAND input devices, gates on the amplifier's output
     - 0.42/1, 0.42/8
   * - mnb, mpb
     - NAND devices on CAL
     - 1/0.5, 0.42/0.5
   * - mon, mop
     - output inverter, drives CMP
     - 0.42/0.5, 0.84/0.5

The pair and load are those of the CS/DN offset study, which reach about 1 mV sigma of input offset,
far below the trim's step of about 56 mV at VOUT. The tail comes from IBIAS only through a copy of
the op-amp's diode, and its width is chosen for 1 uA at tt.

INP drives the diode side of the load, so the amplifier's output rises with INP. This matters
before the trim, when VOUT can sit on either rail. With INP far above INN the mirror pulls the
output to VDD, and with INP far below INN the output falls to the tail node, which INN holds near
0.3 V. Had INP been on the output side, the output could fall no lower than INP minus one VGS,
and with VOUT about 0.2 V or more above VCM the decision would fold back to low (estimate).

The output then meets the NAND with CAL, and the inverter after it makes CMP high while INP is
above INN. The NAND's input P device is long and narrow, so the gate switches close to the
amplifier's balanced output (0.51 to 0.72 V over the corners), which keeps the trip point within
0.4 mV of zero. With CAL low the tail is open, mu pulls the amplifier's output to VDD, the NAND's
output is held high by mpb and CMP is low. No path from VDD to VSS is then closed, and the cell
draws only leakage.

Note that CMP is high for about 0.15 us after CAL rises (at ss_hot), whatever the inputs, because
the amplifier's output starts from VDD. The search reads CMP only at the end of each bit.

Sizing
------

``islora size comparator`` reads the gm/ID and mismatch tables of ``islora tables`` and writes
design/comparator.toml. It solves the tail mirror's width for 1 uA at its own drain voltage at tt,
then predicts at every locked corner from the tables:

* the bias diode's VGS, the tail node and the balanced output, by solving the mirror, the CAL
  switch, the pair and the load together,
* the gain, gm of a pair device over the output's conductance,
* the NAND's threshold, where its input devices carry equal currents with its output at VDD/2,
* the trip point, INP - INN at which the output reaches the NAND's threshold, by the large-signal
  model of pair and load,
* the offset sigma, with each device's current sigma from the mismatch tables at its own gm/ID and
  referred to the input through the pair's gm/ID (tt's constants serve at ff_cold),
* the supply current with CAL high, which is the tail current once CMP is decided, and with CAL low,
  the leakage of the open tail switch, the NAND's open CAL device and the inverter's P device.

The step fails if the trip point exceeds 1 mV or the offset sigma 3 mV at any corner.

Predictions and measurements
----------------------------

Predicted figures are those of design/comparator.toml. Measured figures are from the tests'
ngspice bench, which feeds a 4.35/2 um nfet_01v8 diode on IBIAS with 2 uA, holds INN at VDD/2 and
steps INP about it. The command ``.venv/bin/python -m pytest -q -rP tests/test_comparator.py``
prints every measured figure below. ss_hot_fastrc differs from ss_hot only in its passives, so its
figures equal those of ss_hot.

.. list-table::
   :header-rows: 1

   * - figure, predicted / measured
     - tt
     - ss_hot
     - ff_cold
   * - IBIAS (V)
     - 0.624 / 0.630
     - 0.606 / 0.613
     - 0.651 / 0.656
   * - tail node (V)
     - 0.295 / 0.298
     - 0.243 / 0.247
     - 0.339 / 0.342
   * - balanced output (V)
     - 0.598 / 0.620
     - 0.486 / 0.508
     - 0.703 / 0.724
   * - NAND threshold (V)
     - 0.563 / 0.601
     - 0.509 / 0.552
     - 0.617 / 0.645
   * - gain
     - 157 / 197
     - 123 / 159
     - 171 / 213
   * - trip point (mV)
     - -0.23 / -0.09
     - +0.18 / +0.27
     - -0.52 / -0.38
   * - supply with CAL high, INP 5 mV above or below INN (uA)
     - 1.00 / 0.92
     - 1.00 / 0.90
     - 1.00 / 0.92
   * - supply at the trip point (uA)
     - not predicted / 2.63
     - not predicted / 1.64
     - not predicted / 2.90

CMP is high with INP 5 mV above INN and low with INP 5 mV below at all four corners, and it is also
right with INP on either rail. The supply current with CAL low is under 12 pA at every corner, with
CMP low. Those readings are set by ngspice's gmin of 1 pS across every junction. With gmin lowered
to 1 fS the current at ss_hot is 3.49 pA, against 3.60 pA predicted. At ss_hot, CMP follows a
change of INP from 5 mV below to 5 mV above INN in 0.36 us and back in 0.39 us.

Over 30 mismatch samples at tt (tt_mm, seeds 1 to 30), the trip point has a mean of -0.16 mV and a
sigma of 0.94 mV, against 1.06 mV predicted (0.79 mV from the pair and 0.70 mV from the load), and
runs from -2.98 to +1.28 mV.

The tests hold each figure to the prediction: the IBIAS voltage within 3 %, the tail node within
5 %, the balanced output within 8 %, the NAND threshold within 12 %, the gain within 35 %, the
trip point within 0.3 mV, the supply current within 20 % and the offset sigma and the leakage with
gmin lowered within 35 %.

Where the tables fall short
---------------------------

The tables scale a 10 um wide device, and the kit's models are binned in width. The 2.26 um mirror
falls in a narrower bin than the op-amp's 4.35 um diode, so the tail runs at 0.90 to 0.92 uA where
the tables give 1 uA. The 0.42 um NAND devices switch 28 to 43 mV above the tables' threshold, and
the gain reads 20 to 23 % low from the tables. Both errors move the trip point by about 0.1 mV.

Right at the trip point the NAND and the inverter both sit at mid-rail, and the cell draws up to
2.9 uA. The search leaves VOUT anywhere within one step below VCM, so this happens rarely and only
until CAL falls.
