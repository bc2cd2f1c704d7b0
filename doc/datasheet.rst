==========================================
0.6 V Reference Datasheet
==========================================

1. Description
==============

The IP is a current-mode bandgap reference on IHP SG13G2. It delivers
0.600 V to the 1.2 V ADC of a sensor-interface chip from the 3.3 V I/O
supply, over 2.97 to 3.63 V and -40 to 125 C. One PMOS mirror feeds two
diode branches and an output branch. A two-stage Miller amplifier holds the
diode nodes VA and VB at the same voltage, so each branch carries VBE/R2
plus NF VT ln 8 / R1, and the output branch drives that current into R3::

    Vref = (R3/R2) (VBE1 + (R2/R1) NF VT ln 8)

NF is the emission coefficient of the kit's npn13G2 (1.018). Q1 is 16 units
and Q2 is 128 units, each a separate instance, and R1, R2 and R3 are built
from one rppd unit, so their ratios track.

Each of the three mirror branches is a regulated cascode. A PMOS
common-source booster with an NMOS current-source load senses the mirror
drain and drives the cascode gate. This holds the three branch currents
equal while the diode drains move with temperature and the output drain
sits at 0.6 V. The cascodes sit in wells of their own, with the bulk on the
source.

A start-up circuit compares VA with the VBE of a replica npn13G2 and pulls
the mirror gate G low through a weak device until VA passes it. A MIM
capacitor from VDD to the error amplifier's mirror node moves G with the
supply above the loop's bandwidth, for supply rejection at 100 kHz. Leak
units with their emitters open (112 on VA, 128 on VREF) give VA, VB and
VREF the collector-substrate leakage of 128 units each, so the leakage at
125 C does not reach Vref through the mirror. A unity-gain buffer behind an
analog mux lets a production tester read VBE, the PTAT node and Vref at a
pad. Every MOS device is sg13_hv.

The signal path is shown below.

::

   VDD ─┬──────────────┬──────────────┬──────────────┐
        │ MPA          │ MPB          │ MPO          │   bgr_mirror, gates on G
        │ XA ─ boost ─ YA  XB ─ boost ─ YB  XO ─ boost ─ YO   bgr_boost (3)
        │ MCA          │ MCB          │ MCO          │
        │              │              │              │
        │             VA             VB            VREF ──► ADC (2 pF)
        │        Q1 16 units ∥ R2A  Q2 128 units ∥ R2B    R3 ∥ 128 leak units
        │        112 leak units       VPTAT ─ R1 ─ VSS    bgr_qarray, bgr_rarray
        │
        ├─ bgr_erramp: VB (INP), VA (INN) ─► G, CFF from VDD
        ├─ bgr_startup: pulls G low until VA passes a replica VBE
        └─ bgr_bias: G ─► VBN (booster loads), VBP (amplifier tails)

   VA, VPTAT, VREF ─► bgr_testmux ─► BUFIN ─► bgr_testbuf ─► PAD (50 pF)
   EN, SEL1, SEL0 ─► bgr_testdec ─► switch and buffer enables

The main features are given in the following table. The figures come from
the sign-off run d10e24c on the extracted core (section 3).

======================  ===================================================
feature                 value
======================  ===================================================
output                  0.600 V nominal, 0.6006 V at tt
supply                  2.97 to 3.63 V
temperature             -40 to 125 C
supply current          33.00 uA at tt, test buffer off
tempco (box method)     13.66 ppm/C at tt, 21.93 ppm/C at fast
supply rejection        79.5 dB at 1 kHz and 35.4 dB at 100 kHz, at fast
start-up                11.00 us at most from a 10 us supply ramp
test access             VBE, VPTAT and Vref at PAD into 50 pF
devices                 sg13_hv MOS, npn13G2, rppd, MIM
drawn blocks            bgr_qarray, bgr_rarray, bgr_mirror (Magic)
======================  ===================================================

2. Pins and test codes
======================

The IP has one supply, one output and four test pins, as listed below. EN,
SEL1 and SEL0 are 3.3 V CMOS inputs, to be driven rail to rail from the
IP's own supply. Each has a weak pull-down of four series hv NMOS
(0.3/150 um) inside, so an open pin settles low.

===========  =========  ==================================================
pin          direction  function
===========  =========  ==================================================
VDD          supply     2.97 to 3.63 V
VSS          ground     ground and substrate
VREF         output     0.600 V, about 117 kOhm source resistance, 2 pF
PAD          output     test buffer output, high impedance while EN is low
EN           input      test enable
SEL1, SEL0   input      test channel select
===========  =========  ==================================================

The test codes are given in the following table.

====  ==========  =====================================================
EN    SEL1 SEL0   PAD carries
====  ==========  =====================================================
0     x x         high impedance, buffer unpowered
1     0 0         VBE of Q1 (node VA)
1     0 1         VPTAT, the common emitter node of Q2, referred to VSS
1     1 0         VREF
1     1 1         no channel, buffer powered, input grounded
====  ==========  =====================================================

3. Electrical characteristics
=============================

3.1 Conditions
--------------

Every figure in this section comes from the clean-clone run of ``.ci/run``
on commit d10e24c (2026-12-26), named run d10e24c in this document, on the
redrawn bipolar and resistor arrays (section 8). The comparisons with
earlier runs name their own run. In signoff/bgr.toml the bipolar array, the
resistor array and the mirror are simulated from the netlists extracted
from their layouts (devices and wiring capacitance), and the seven other
leaf cells from their schematics. This netlist is called the extracted
core. The core's top level between the blocks is not drawn.
spice/bgr_core.spice gives its nets estimated wire loads of 5 to 30 fF and
the ground star's straps their budgeted resistance, and these are in every
run (section 8).

The corners of the run are given in the following table. A row with a
temperature list runs at -40, 27 and 125 C at each corner's process and
supply.

======  =======  ========  =======  =========================
corner  process  VDD       temp     rppd, MIM, npn13G2
======  =======  ========  =======  =========================
tt      tt       3.3 V     27 C     typical
slow    ss       2.97 V    -40 C    wcs
fast    ff       3.63 V    125 C    bcs
======  =======  ========  =======  =========================

VREF is loaded with 2 pF and PAD with 50 pF. The supply is fed through
10 Ohm and ramped from 0 V to VDD in 10 us. The test pins are driven
through 1 kOhm and held low, except where a bench turns the test path on
(the test-mode bench and the buffer loop of the loops bench). Vref is taken
at the end of a transient from the supply ramp, never from a bare operating
point, and the ac benches start their operating point from that transient's
node voltages. All figures are before trim.

3.2 Characteristics
-------------------

The rows of signoff/bgr.toml are given in the following table. The typical
column is the tt figure, and for rows over mismatch it is the range or the
worst of the 40 samples at tt. The where column gives the corner,
temperature and sample of the worst figure.

===========================================  ================  ==================  ===========  =========================  ==================
parameter (row)                              limit             typical             worst        where                      source
===========================================  ================  ==================  ===========  =========================  ==================
Vref at tt (vref_typ)                        0.570 to 0.630 V  0.6006 V            0.6006 V     tt, 27 C                   d10e24c, extracted
Vref, nominal devices (vref_corners)         0.570 to 0.630 V  0.6006 V            0.5966 V     fast, 125 C                d10e24c, extracted
                                                                                                (0.6026 V at slow)
Vref over mismatch (vref_window)             0.570 to 0.630 V  0.5935 to 0.6138 V  0.6201 V     slow, 125 C, sample 1      d10e24c, extracted
                                                               (27 C)                           (lowest 0.5874 V at fast,
                                                                                                125 C, sample 19)
tempco, box method (tempco)                  at most 50 ppm/C  13.66 ppm/C         21.93 ppm/C  fast (ff, 3.63 V)          d10e24c, extracted
tempco, stretch (tempco_stretch)             at most 30 ppm/C  13.66 ppm/C         21.93 ppm/C  fast (ff, 3.63 V)          d10e24c, extracted
settling to 1 % (startup)                    at most 20 us     10.87 us            11.00 us     fast, 125 C                d10e24c, extracted
settling, 40 samples (startup_mismatch)      at most 20 us     slow only           10.84 us     slow, -40 C, sample 40     d10e24c, extracted
                                                                                                (least 10.78 us)
peak Vref at start-up (vref_peak)            at most 1.2 V     0.6029 V            0.6095 V     fast, 125 C                d10e24c, extracted
error loop margin (pm_error)                 at least 55 deg   64.6 deg            63.0 deg     slow, -40 C                d10e24c, extracted
booster A margin (pm_boost_a)                at least 55 deg   85.3 deg            84.6 deg     fast, 125 C                d10e24c, extracted
booster B margin (pm_boost_b)                at least 55 deg   85.3 deg            84.6 deg     fast, 125 C                d10e24c, extracted
output booster margin (pm_boost_out)         at least 55 deg   85.3 deg            84.6 deg     fast, 125 C                d10e24c, extracted
buffer margin, 50 pF (pm_buffer)             at least 55 deg   73.7 deg            66.2 deg     fast, 125 C, worst code    d10e24c, extracted
PSRR at 1 kHz (psrr_1k)                      at least 50 dB    90.5 dB             79.5 dB      fast, 125 C                d10e24c, extracted
PSRR at 100 kHz (psrr_100k)                  at least 30 dB    38.9 dB             35.4 dB      fast, 125 C                d10e24c, extracted
supply current, buffer off (idd)             at most 40 uA     33.00 uA            33.00 uA     tt only, 27 C              d10e24c, extracted
PAD against VA, 50 pF (pad_vbe)              at most 10 mV     1.94 mV             2.14 mV      fast, 125 C, sample 33     d10e24c, extracted
PAD against VPTAT, 50 pF (pad_ptat)          at most 10 mV     1.97 mV             2.14 mV      fast, 125 C, sample 33     d10e24c, extracted
PAD against VREF, 50 pF (pad_vref)           at most 10 mV     1.94 mV             2.12 mV      fast, 125 C, sample 33     d10e24c, extracted
model against transistors (model_agreement)  at most 2 mV      0.0034 mV           0.0045 mV    fast, 125 C                d10e24c, model
model's own Vref at 27 C (model_vref)        0.570 to 0.630 V  0.6006 V            0.6038 V     slow                       d10e24c, model
                                                                                                (lowest 0.5987 V at fast)
booster A loop gain (boost_gain_a)           at least 40 dB    50.90 dB            47.97 dB     slow, 100 Hz               d10e24c, extracted
booster B loop gain (boost_gain_b)           at least 40 dB    50.92 dB            47.99 dB     slow, 100 Hz               d10e24c, extracted
output booster loop gain (boost_gain_out)    at least 40 dB    50.91 dB            47.98 dB     slow, 100 Hz               d10e24c, extracted
bench failures (logic_bench)                 0                 0                   0            Icarus, zero delay         d10e24c, RTL
unknown outputs after reset (logic_reset)    0                 0                   0            Icarus, zero delay         d10e24c, RTL
routing violations (logic_route)             0                 0                   0            stock flow                 d10e24c, gate level
slack at slow (logic_slack_slow)             at least 0 ns     3.334 ns            3.334 ns     slow Liberty, 5 % derate   d10e24c, gate level
slack at fast (logic_slack_fast)             at least 0 ns     3.723 ns            3.723 ns     fast Liberty, 5 % derate   d10e24c, gate level
===========================================  ================  ==================  ===========  =========================  ==================

The specification's binding rows are on transistors and the stretch rows
(tempco_stretch, psrr_100k) gate nothing. vref_peak, model_vref and the
three booster gain rows are the project's own: the peak against the ADC's
1.2 V supply, the model's Vref against the window, and each booster's loop
gain at 100 Hz, on which the regulated cascodes rest. In run d10e24c every
row was met (27 of 27 binding rows, and both stretch rows), and each of the
four configurations ended SIGNOFF PASS. The error loop crosses unity gain at
0.62, 0.71 and 0.50 MHz at tt, slow and fast, and the boosting loops near 10
MHz.

The four planted faults were caught in the same run. Booster B sensing XA
failed boost_gain_b (-57.78 dB at slow). With R1's foot landed one bar
short, the model's Vref rose to 0.7716 to 0.7768 V and failed model_vref.
The swapped VBE and VREF codes failed logic_bench (96 failures), and a Q2
emitter strapped to VA failed LVS of bgr_qarray.

signoff's own table of the run marks every row "on the schematic", because
seven of the ten leaves are simulated from their schematics. The netlist of
each run (for example spec/op/tt/cells.spice) holds bgr_qarray, bgr_rarray
and bgr_mirror as extracted from their layouts, with nets named by their
coordinates and 747 wiring capacitors in bgr_rarray alone.

The previous sign-off run, ee2f6ef (2026-12-25), simulated the first
drawing of the two arrays, without the ground star's straps and without
the wire loads of the undrawn nets. The figures of section 3.2 that moved
by more than their printed digits since that run are given below, with the
span of the sigmas of section 3.3. Every range and sigma of the mismatch
table in section 3.3 moved as well, while the other figures of section 3.2
and the tempco ranges of section 3.3 repeat to their printed digits.
Section 3.4 gives the moves of the blocks alone.

=======================================  ==================  ==================
figure                                   run ee2f6ef         run d10e24c
=======================================  ==================  ==================
Vref over mismatch, highest              0.6208 V            0.6201 V
Vref over mismatch, lowest               0.5880 V            0.5874 V
Vref over mismatch at tt, 27 C           0.5930 to 0.6138 V  0.5935 to 0.6138 V
sigma of Vref over mismatch              4.12 to 5.75 mV     4.69 to 6.32 mV
tempco at tt, fast                       13.68, 21.96 ppm/C  13.66, 21.93 ppm/C
settling at tt, slow, fast               10.91, 10.86,       10.87, 10.80,
                                         10.99 us            11.00 us
settling over mismatch, worst and least  10.88, 10.80 us     10.84, 10.78 us
peak Vref at tt, slow                    0.6011, 0.6026 V    0.6029, 0.6028 V
error loop margin at tt, slow            65.5, 64.2 deg      64.6, 63.0 deg
boosting loop margins at tt              85.4 deg            85.3 deg
boosting loop margins, worst             84.7 to 84.8 deg    84.6 deg
PSRR at 100 kHz at tt, fast              39.1, 35.5 dB       38.9, 35.4 dB
model against transistors at tt, fast    0.0031, 0.0043 mV   0.0034, 0.0045 mV
=======================================  ==================  ==================

The largest move is in the spread over mismatch, whose sigma grew by 10 to
14 % at every corner and temperature and now exceeds the plan's 6 mV at
125 C (section 10.1). With 40 samples a sigma is known to about 11 %. The
tempco, start-up and margin figures moved by less than 2 % each. The
clean-clone run of commit 973b2a3 (2026-12-26), on the first drawing with
the present benches, gave every worst figure of run ee2f6ef to the printed
digits except model_agreement (0.0045 mV at fast). The move of that worst
figure therefore comes from the benches, and the moves of the other worst
figures come with the redraw, whose parts (the arrays, the star's straps
and the wire loads) no run separates. The tt figures of run 973b2a3 are not
recorded, so the moves of the typical column are not split in this way.

3.3 Vref over temperature and mismatch
--------------------------------------

The tempco sweeps of run d10e24c (extracted core, nominal devices, one
supply ramp at each temperature) give the range of Vref from -40 to 125 C
in the following table.

======  ===================
corner  Vref range (V)
======  ===================
tt      0.5993 to 0.6006
slow    0.6026 to 0.6040
fast    0.5966 to 0.5988
======  ===================

The spread over mismatch in the window row of run d10e24c (extracted core,
40 samples at each point) is given in the following table.

======  =======  ===================  ==============
corner  temp     Vref range (V)       sigma of Vref
======  =======  ===================  ==============
tt      -40 C    0.5945 to 0.6120     4.71 mV
tt      27 C     0.5935 to 0.6138     5.30 mV
tt      125 C    0.5900 to 0.6158     6.30 mV
slow    -40 C    0.5970 to 0.6145     4.73 mV
slow    27 C     0.5967 to 0.6170     5.32 mV
slow    125 C    0.5943 to 0.6201     6.32 mV
fast    -40 C    0.5930 to 0.6105     4.69 mV
fast    27 C     0.5915 to 0.6118     5.28 mV
fast    125 C    0.5874 to 0.6132     6.28 mV
======  =======  ===================  ==============

All 360 runs hold the window, the nearest 9.9 mV from its upper edge and
17.4 mV from its lower edge. The highest and the lowest run are the same
samples as in run ee2f6ef (sample 1 at slow and sample 19 at fast, both at
125 C). At 125 C the sigma exceeds the plan's 6 mV at every corner
(section 10.1).

3.4 Drawn blocks alone
----------------------

Each drawn block has a configuration of its own, with that block extracted
and the other leaves as schematics, which holds the tempco row. The
figures of run d10e24c are given in the following table, in ppm/C.

==========  =======  =======  =======  =======
block       tt       slow     fast     limit
==========  =======  =======  =======  =======
bgr_qarray  13.66    13.55    21.93    50
bgr_rarray  13.65    13.56    21.92    50
bgr_mirror  13.65    13.56    21.92    50
==========  =======  =======  =======  =======

Against run ee2f6ef each figure at tt and fast fell by 0.01 to 0.03 ppm/C,
and bgr_mirror's at slow rose from 13.55 to 13.56 ppm/C.

4. Typical performance curves
=============================

Each curve below is drawn from the data of the run named in its caption.

.. figure:: plots/vref_temperature.png
   :width: 90 %

   Vref against temperature on nominal devices at tt, slow and fast, from
   the tempco sweeps of run d10e24c on the extracted core.

.. figure:: plots/psrr.png
   :width: 90 %

   Supply rejection of Vref against frequency at tt, slow and fast, from the
   psrr bench of run d10e24c on the extracted core. It falls to about 9 dB
   near 1 MHz, the error loop's crossover, where no row of the
   specification applies.

.. figure:: plots/startup.png
   :width: 90 %

   Vref after a 10 us supply ramp at tt, slow and fast, from the startup
   bench of run d10e24c on the extracted core.

.. figure:: plots/vref_histogram.png
   :width: 90 %

   Vref over the 360 mismatch runs of the window row in run d10e24c on the
   extracted core.

.. figure:: plots/model.png
   :width: 90 %

   Vref of the model against the tempco sweeps of the transistors at tt,
   slow and fast, from the run named in section 6.

.. figure:: bgr_qarray.png
   :width: 70 %

   bgr_qarray as drawn by layout/bgr_qarray.tcl, DRC clean with an LVS
   match of 384 devices and 6 ports in run d10e24c.

.. figure:: bgr_rarray.png
   :width: 70 %

   bgr_rarray as drawn by layout/bgr_rarray.tcl, DRC clean with an LVS
   match of 107 devices and 9 ports in run d10e24c.

.. figure:: bgr_mirror.png
   :width: 70 %

   bgr_mirror as drawn by layout/bgr_mirror.tcl, DRC clean with an LVS
   match of 6 devices and 11 ports in run d10e24c.

5. Output noise
===============

The output noise at VREF is an estimate from ngspice's small-signal
``.noise`` analysis at tt (3.3 V, 27 C), and is labelled as one. It is not
a sign-off row. The density at 10 Hz, 1 kHz and 100 kHz and the noise
integrated from 10 Hz to 100 kHz are given in the following table.

==========================  ==================
frequency or band           Vref noise
==========================  ==================
10 Hz                       6068 nV/sqrt(Hz)
1 kHz                       509.5 nV/sqrt(Hz)
100 kHz                     225.6 nV/sqrt(Hz)
10 Hz to 100 kHz            84.04 uV rms
==========================  ==================

The figures come from ``make noise`` (runs/noise.toml, extracted core) on
commit d10e24c (2026-12-26). Against the run on commit ee2f6ef, on the
first drawing, the density at 100 kHz fell from 225.7 to 225.6 nV/sqrt(Hz)
and the integrated noise from 84.05 to 84.04 uV rms. MOS flicker noise
makes 80 % of the power at 1 kHz, and over the band the error amplifier
gives 40 % of the power, the mirror 31 %, the resistor array 21 % and the
bipolar array 8 %. Every rppd device has a thermal noise source in the run.
Their part at 1 kHz, 127.6 nV/sqrt(Hz), agrees with the 122.3 nV/sqrt(Hz)
that the model's small-signal equations give for the thermal noise of R1,
R2A, R2B and R3 (section 6).

.. figure:: plots/noise.png
   :width: 90 %

   Noise density of Vref against frequency at tt, an estimate from .noise,
   from the run named above.

6. Model of Vref
================

A Python model gives Vref against temperature at each corner from the
equation of section 1, written with the diode currents that the loop sets::

    Vref(T) = (R3/R2) (VBE1 + (R2/R1) NF VT ln(8 I1/I2))

It adds the error terms that the ideal equation leaves out:

- the ratios of the mirror's branch currents, between the diode branches
  (I1/I2) and between the output branch and the diode branches
- the offset of the error amplifier between VA and VB, which reaches Vref
  about 5.7 times, R3/R1 raised by the diodes' dynamic resistance
- the temperature coefficients of the rppd resistors
- the collector-substrate leakage of the npn13G2 units at 125 C, which the
  leak units on VA and VREF balance

Its parameters (VBE1 and VBE1 - VBE2 at the loop's currents with NF, the
resistor values and their coefficients, the mirror ratios and the
amplifier offset) come from block simulations at the same corner. The model
is compared with the tempco sweep of the transistors on nominal devices at
tt, slow and fast, and model_agreement holds the largest difference to
2 mV. The agreement is given below.

=======  ==================  ==============  ==============  ===============
corner   largest difference  at              Vref at 27 C,   Vref at 27 C,
                                             transistors     model
=======  ==================  ==============  ==============  ===============
tt       0.0034 mV           100 C           0.6006223 V     0.6006249 V
slow     0.0039 mV           100 C           0.6038035 V     0.6038069 V
fast     0.0045 mV           125 C           0.5986546 V     0.5986574 V
=======  ==================  ==============  ==============  ===============

The figures come from the model bench of run d10e24c on nominal devices,
with the transistors' Vref from the tempco deck on the extracted core. In
run ee2f6ef the largest differences were 0.0031, 0.0034 and 0.0043 mV, all
at 125 C, and each Vref at 27 C of the table lay within 0.2 uV of its
figure above.

The parameters are fitted at each of the tempco bench's twelve temperatures:
NF and IS of each diode group from bgr_qarray with forced currents near the
loop's own, the leak of 128 open-emitter units from 0.05 to 0.9 V, the four
strings of bgr_rarray at forced node voltages, the mirror ratios from
bgr_mirror with its boosters and bias at the node voltages of the model, and
the amplifier's offset from bgr_erramp at the mirror's gate voltage. On
nominal devices the mirror ratios lie within 3e-9 of 1 and the offset is
-3.8 to -7.9 uV in run d10e24c, which moves Vref by about 30 uV. The model's
own Vref at 27 C is held to the Vref window by the project's row model_vref,
so that a wrong part in a drawn block shows in the model's prediction.

Records too long for CI come from the model (``make model-records``, on
the folder of run d10e24c and the noise run of section 5). The spread of
Vref from the kit's 10 % area sigma of each npn13G2 unit, through the
model, is 3.71 mV at 27 C and 5.01 mV at 125 C, against 3.29 and 4.45 mV
from the bipolar group run of section 10.5 (20 samples). The root sum of
squares of the group runs, which are on the schematic, is 5.22 and
6.05 mV, against 5.30 and 6.30 mV over the 40 samples of the window row at
tt (4.72 and 5.73 mV in run ee2f6ef). The model's own figures repeat those
of the records on run ee2f6ef to the printed digits.

7. Test-control logic
=====================

The decoder bgr_testdec is hv static CMOS at transistor level, because
every MOS device of the IP is sg13_hv and the kit's standard cells are
thin-oxide 1.2 V devices. Its outputs follow the table below, which is
read from its netlist. The select inverters are gated by EN, so with EN low
none of them conducts.

====  ==========  =====  ======  ======  =====  ======  =======
EN    SEL1 SEL0   S_VBE  S_PTAT  S_VREF  S_GND  BUF_EN  BUF_ENB
====  ==========  =====  ======  ======  =====  ======  =======
0     x x         0      0       0       1      0       1
1     0 0         1      0       0       0      1       0
1     0 1         0      1       0       0      1       0
1     1 0         0      0       1       0      1       0
1     1 1         0      0       0       1      1       0
====  ==========  =====  ======  ======  =====  ======  =======

The same function is held in rtl/bgr_testctl.sv, the SystemVerilog view.
It has a self-checking Icarus testbench, and a reset test with EN low and
the selects unknown, which fails on any unknown output. The RTL also goes
through the kit's stock OpenROAD flow by one short script, as the
gate-level view for a chip that decodes the test codes in its 1.2 V
domain. The flow is timed against a virtual clock of 20 ns with 40 % of
the period taken at the inputs and 40 % at the outputs, which leaves 4 ns
for the decode, and with a 5 % derate at the slow and fast corners. The
rows logic_bench, logic_reset, logic_route, logic_slack_slow and
logic_slack_fast judge the figures, which are given below.

==========================  ==========  =================
figure                      result      row
==========================  ==========  =================
bench failures              0           logic_bench
unknown outputs, reset      0           logic_reset
routing violations          0           logic_route
worst slack, slow           3.334 ns    logic_slack_slow
worst slack, fast           3.723 ns    logic_slack_fast
==========================  ==========  =================

The figures come from run d10e24c and repeat those of run ee2f6ef, as the
RTL and the flow are unchanged. Setup binds at both corners: the same
8 ns input and output delays stand for the earliest and the latest
arrival, so the hold slack is 16 ns plus the path (16.36 ns at slow). The
timing script requires every driver to carry the extracted parasitics.

The testbench makes 400 checks: every pair of the eight pin states in
every order of pin changes, each state in between checked against the
table and against more than one switch on, and 16 reset cases with EN low
and each select at x, z, 0 and 1. The routed block sits in a 95 um die
with 145 um2 of cells (87 um2 of logic and nine port buffers that the flow
inserts), the smallest die for which the platform's power grid was built.
Both timing corners read the one parasitics file that the kit's extraction
rules give. The decode takes about 0.7 ns at the slow corner of the 4 ns
budget.

8. Layout
=========

Three blocks of the core are drawn in Magic by short Tcl scripts
(layout/bgr_qarray.tcl, layout/bgr_rarray.tcl, layout/bgr_mirror.tcl):

- bgr_qarray is a 16 x 24 array of the kit's npn13G2 cell. Q1's 16 units
  sit in four 2 x 2 quads, mirrored about both axes and ringed by Q2's 128.
  The 112 leak units on VA form two rings around them, and the 128 on VREF
  four rows above and four below. The outer units serve as dummies. Via
  arrays take each unit up to Metal3 tracks along its row, Metal4 straps
  join the tracks of each net, and Metal5 bands bring VA, VB, VPTAT and
  Q1_EMITTER to the left edge. Q1's emitters have a port of their own
  (Q1_EMITTER), and VSS holds only the substrate ties.
- bgr_rarray is one row of 109 rppd bars of 0.5 x 10 um with a dummy at
  each end, placed from a literal map: R1's five bars at the centre, one
  bar of R3's parallel pair R3H on each side of them, R3's series bars in
  two groups of 11, and R2A and R2B in pairs over the outer parts, the
  right half mirroring the left with A and B exchanged. Metal1 pad joins
  and nested Metal1 tracks link the bars without crossing. Each string's
  foot has a port of its own (R1_FOOT, R2A_FOOT, R2B_FOOT, R3_FOOT), and
  the guard ring is VSS alone. The strings' centroids, weighted by
  resistance, lie at 0, -0.050, +0.050 and 0 um from the centre for R1,
  R2A, R2B and R3.
- bgr_mirror holds the mirror PMOS in one column in the order D A B O O B A
  D (D a dummy), with the three cascodes, each in a well of its own, in a
  column beside them.

The feet of the four strings and Q1's emitters meet VSS at one star point,
which spice/bgr_core.spice completes until the core's top level is drawn.
Each arm is simulated as a strap of the kit's metal resistance at its
budget, 0.5 Ohm for R1_FOOT, Q1_EMITTER and R3_FOOT and 2 Ohm for R2A_FOOT
and R2B_FOOT. Q1's emitter strap equals R1's foot strap, so the pair stays
a Kelvin connection. The nets between the blocks and the other leaves carry
estimated wire loads of 5 to 30 fF.

Extraction is capacitance only, and wire resistance is not extracted. The
results of each block's own configuration in run d10e24c (report.json) are
given in the following table. Each of the three ended SIGNOFF PASS.

==========  ===============  ==========  =====  ===========  =========  ========
block       size (um)        area (um2)  DRC    LVS devices  LVS ports  wiring C
==========  ===============  ==========  =====  ===========  =========  ========
bgr_qarray  114.0 x 172.9    19703.7     clean  384          6          1665 fF
bgr_rarray  107.8 x 37.7     4062.7      clean  107          9          309 fF
bgr_mirror  22.8 x 36.7      837.3       clean  6            11         53.6 fF
==========  ===============  ==========  =====  ===========  =========  ========

In the first drawing (run ee2f6ef) bgr_qarray measured 134.7 x 172.9 um
(23289.6 um2) and bgr_rarray 107.8 x 14.2 um (1533.2 um2), with 1318 and
197 fF of wiring capacitance, and LVS matched 5 ports on each. bgr_mirror
is unchanged. Density rules, which signoff runs only on cells marked for
them, and antenna rules were not run. The planted layout fault (a Q2
emitter moved to VA) was caught by LVS in the same run.

layout/rule_margins.py measures two of the kit's rules on each GDS and
prints each as a margin (``make margins``). These are the largest distance
from an N+ area outside a well to a substrate tie (LU.b, 20 um) and the
space beside wide lines on Metal1 to Metal5 and TopMetal2. The kit's deck
inside ``signoff run`` remains the gate. The figures that ``make margins``
printed in run d10e24c are given in the following table, in um. A dash
means that the block has no such shape.

==========================  ==========  ==========  ==========
figure                      bgr_qarray  bgr_rarray  bgr_mirror
==========================  ==========  ==========  ==========
N+ areas outside a well     384         0           0
largest distance to a tie   2.10        -           -
LU.b margin (20 um)         17.90       -           -
Metal1 wide-line margin     0.205       0.030       0.880
Metal2 wide-line margin     0.020       0.060       0.360
Metal3 wide-line margin     0.160       -           -
Metal4 wide-line margin     0.260       -           -
Metal5 wide-line margin     0.200       -           -
TopMetal2 wide-line margin  -           -           -
==========================  ==========  ==========  ==========

The smallest margin, 0.020 um on Metal2 in bgr_qarray, is the space of
0.26 um between each unit's collector stub and the wide emitter plate of
the kit's cell, against the 0.24 um that the rule asks. In the first
drawing the smallest was 0.16 um on Metal3 in bgr_qarray. Against that
drawing the Metal2 margin of bgr_qarray fell from 4.610 to 0.020 um and its
Metal4 margin from 0.760 to 0.260 um, and the Metal5 margin of bgr_qarray
and both margins of bgr_rarray are new, because the first drawing had no
wide lines there.

The resistance of the drawn wiring is in no sign-off run. The design notes,
section 15, give every current-carrying path of the three blocks with its
resistance from the GDS (``make wiring``) and its error on Vref from tempco
runs with that resistance added to the extracted netlists (``make
wiring-check``, outside CI, on commit bd70f65, whose drawing is that of run
d10e24c). With every path and the star's straps added, Vref moves by
-17.2 uV and its slope by +0.021 ppm/C at tt, and by -18.9 uV and
+0.026 ppm/C at fast, against a budget of 0.2 mV and 1 ppm/C. The largest
single path is the wiring of R2B's string (23.8 Ohm, -64.9 uV at tt). The
first drawing, whose strings returned through the guard ring, gave
-1.72 mV and -15.3 ppm/C at tt.

9. Application and use
======================

VREF is the drain of the output cascode into R3, so its source resistance
is about 117 kOhm and it must see no DC load. It is meant for the ADC's
input of 2 pF, the load of every bench. A leak of 1 GOhm from VREF to VSS
moved Vref by -0.071 mV (design notes, section 6, schematic, tt, 27 C). A
sampling input takes charge from VREF at each sample, and only the 2 pF
load has been simulated.

The IP starts from the supply ramp without a reset or an enable. From a
10 us ramp Vref settles within 1 % in at most 11.00 us and never rises above
0.6095 V (run d10e24c, extracted core), well below the ADC's 1.2 V supply.
Ramps of 1 us and 1 ms, run outside CI, are given in section 10.

For test, EN is driven high, which powers the buffer, and SEL1 and SEL0
pick the channel. PAD drives the tester's 50 pF. In the test-mode bench
the pins are driven through 1 kOhm with 20 ns edges and PAD is read 9.9 us
after each code change, where it lies within 2.14 mV of the selected node
(run d10e24c, extracted core). The PTAT code reads VPTAT referred to VSS,
which is NF VT ln 8 at equal branch currents, with no difference of two
codes. The supply current with the buffer on is not a sign-off row. With
EN low the buffer is unpowered and PAD is high impedance.

EN must be driven to a rail. An open EN reads low through its pull-down
once it has settled, but with EN held at half the supply the IP draws
241 uA at tt, against the 40 uA of the supply row, with Vref still at
0.6006 V (design notes, note 1.16 and section 8.3, schematic). EN's
own input inverters conduct between the rails. SEL1 and SEL0 at half the
supply with EN low draw nothing extra (33.37 uA against 33.37 uA with the
pins low, same run). A Schmitt input that removed the extra current was
drawn and not kept, because it turned the VBE switch and the buffer enable
on during fast supply ramps (design notes, note 1.16).

10. Limits and open items
=========================

10.1 Open items
---------------

The items that stand in signoff/pending are given in the following table.

============================  ==============================================
item                          state
============================  ==============================================
core top level                the wiring between the drawn blocks and the
                              other leaves is not drawn. Its nets carry
                              estimated wire loads of 5 to 30 fF, and the
                              ground star's five straps their budgeted
                              0.5 to 2 Ohm, which the drawn top level must
                              meet (section 8)
EN at half supply             241 uA at tt (section 9), so the EN input is
                              to be redrawn to draw no current between the
                              rails
decoder against its RTL       no bench compares the transistor decoder with
                              rtl/bgr_testctl.sv over the eight pin states
loops at fs, 3.63 V, 125 C    no operating point for the three runs with the
                              buffer on, outside CI (section 10.2)
Vref spread at 125 C          6.28 to 6.32 mV (one sigma) over 40 samples,
                              against the plan's aim of 6 mV (below)
kit deck, wide metal          the kit's DRC deck does not measure two wide
                              lines facing each other, which
                              layout/rule_margins.py does
kit deck, LU.b                the kit's DRC deck flags only an N+ area wholly
                              beyond 20 um of every tie, where the rule
                              reads from the farthest point
============================  ==============================================

The last two are findings about the kit's deck, outside the project.

The plan aims at a Vref spread of at most 6 mV (one sigma) at every corner
and temperature. Run d10e24c gives 4.69 to 6.32 mV, which misses that aim
at 125 C at every corner (6.28 to 6.32 mV), where run ee2f6ef, on the first
drawing, gave at most 5.75 mV (section 3.3). The aim is not a sign-off row,
and the miss stands in signoff/pending; the window row holds with 9.9 mV of
room. The area mismatch of the
bipolar units is the largest part of the spread, about a third of the
variance at 27 C and nearly half at 125 C in the group runs. Two runs
outside CI, on the schematic, give more than 6 mV at 125 C as well
(sections 10.2 and 10.5).

10.2 Crossings
--------------

``make crossings`` (runs/crossings.toml, schematic, 2026-12-25) runs the
op, startup and loops benches at nine crossings of supply, temperature and
process. The corners are slow_hot (ss, 2.97 V, 125 C, wcs), fast_cold (ff,
3.63 V, -40 C, bcs), fast_low_hot (ff, 2.97 V, 125 C, bcs), ss_bcs and
ff_wcs (3.3 V, 27 C, transistors of one corner against passives of the
other), and sf and fs at 2.97 V and -40 C and at 3.63 V and 125 C. The
figures are given in the following table, with phase margins in degrees.

============  ========  ========  ===========  ========  ========  =========
corner        vref (V)  idd (uA)  settle (us)  peak (V)  pm_error  pm_buffer
============  ========  ========  ===========  ========  ========  =========
slow_hot      0.6036    29.75     12.04        0.6099    75.3      74.2
fast_cold     0.5987    37.57     10.56        0.5987    63.8      71.6
fast_low_hot  0.5966    35.78     10.44        0.5967    71.2      66.2
ss_bcs        0.5987    36.74     10.74        0.6016    68.9      69.3
ff_wcs        0.6038    30.66     10.89        0.6055    71.8      78.1
sf_low_cold   0.6002    33.71     10.69        0.6002    66.2      75.5
sf_high_hot   0.5993    32.65     11.15        0.6139    73.0      70.1
fs_low_cold   0.6002    33.68     10.63        0.6002    67.6      76.1
fs_high_hot   0.5993    32.63     11.15        0.6133    74.0      none
============  ========  ========  ===========  ========  ========  =========

The boosting loops gave 85.4 to 86.8 degrees at every crossing. At
fs_high_hot the loops bench found no operating point for its three runs
with the buffer on, so signoff gives that corner no loops figure. Its
74.0 degrees were read from the runs that converged with the functions of
benches/measure.py.

The op bench with 40 mismatch samples at the sf and fs crossings gave the
figures below.

=============  ===================  ==============
corner         Vref range (V)       sigma of Vref
=============  ===================  ==============
sf_low_cold    0.5888 to 0.6080     4.78 mV
sf_high_hot    0.5838 to 0.6100     6.33 mV
fs_low_cold    0.5887 to 0.6081     4.81 mV
fs_high_hot    0.5837 to 0.6101     6.37 mV
=============  ===================  ==============

Every sample holds the window, the worst 0.5837 V at fs_high_hot.

10.3 Process and mismatch together
----------------------------------

``make process-mc`` (plain ngspice, schematic, 2026-12-25) draws process
once and mismatch per device, with the seeds 1 to 40, at 2.97 V and -40 C,
each run from a 10 us supply ramp. All 40 settled and held the window, with
Vref 0.5906 to 0.6079 V (mean 0.6003 V, sigma 4.21 mV), settling 10.60 to
10.75 us and a peak of at most 0.6080 V.

10.4 Start-up extras and supply ramps
-------------------------------------

``make startup-extras`` (runs/startup_extras.toml, schematic, 2026-12-25)
starts 40 mismatch samples at slow from the low-current state (G held
0.8 V below the supply, then released). Every sample reached its working
state, in 1.19 to 5.26 us, with a peak of 0.5911 to 0.6169 V. The same
target runs the 1 ms ramp and the select pins at half the supply (section
9). ``make ramps`` runs the startup bench on 1 us ramps through
signoff/bgr.toml. Its run (extracted core, 2026-12-25) was on the first
drawing of the two arrays and has not been repeated on the redrawn ones.
The ramps are given in the following table, with the 10 us ramp of run
d10e24c for comparison.

======  ======  ===========  ========  ==========================
corner  ramp    settle (us)  peak (V)  source
======  ======  ===========  ========  ==========================
tt      10 us   10.87        0.6029    d10e24c, extracted
slow    10 us   10.80        0.6028    d10e24c, extracted
fast    10 us   11.00        0.6095    d10e24c, extracted
tt      1 us    3.77         0.6053    make ramps, extracted
slow    1 us    4.53         0.6027    make ramps, extracted
fast    1 us    3.54         0.6072    make ramps, extracted
tt      1 ms    563.3        0.6024    startup-extras, schematic
slow    1 ms    619.2        0.6038    startup-extras, schematic
fast    1 ms    555.0        0.5970    startup-extras, schematic
======  ======  ===========  ========  ==========================

The settling of the 1 ms ramp is counted from the start of the ramp, so
Vref settles while the supply passes 1.8 to 2.0 V.

10.5 Mismatch by group and leak sensitivity
-------------------------------------------

``make mismatch-groups`` (runs/mismatch_groups.py, schematic, tt, 3.3 V,
20 samples, design notes section 3) gives the spread of Vref with the
mismatch of one group of devices at a time, in the following table. With
20 samples each sigma is known to about 16 %.

=========================  =========  ==========
group                      27 C       125 C
=========================  =========  ==========
every device               5.67 mV    6.64 mV
bipolars (npn13G2)         3.29 mV    4.45 mV
error amplifier (MOS)      3.11 mV    3.18 mV
resistors (rppd)           2.02 mV    2.13 mV
mirror (MOS)               1.65 mV    1.46 mV
=========================  =========  ==========

A leak of 1 GOhm from one named net of the core to VSS at a time (tt,
27 C, schematic, a copy of the op deck not kept, design notes section 6)
moved Vref by at most 0.392 mV, on XB, the mirror drain of branch B.
