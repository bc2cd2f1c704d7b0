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
the sign-off run ee2f6ef on the extracted core (section 3).

======================  ===================================================
feature                 value
======================  ===================================================
output                  0.600 V nominal, 0.6006 V at tt
supply                  2.97 to 3.63 V
temperature             -40 to 125 C
supply current          33.00 uA at tt, test buffer off
tempco (box method)     13.68 ppm/C at tt, 21.96 ppm/C at fast
supply rejection        79.5 dB at 1 kHz and 35.5 dB at 100 kHz, at fast
start-up                10.99 us at most from a 10 us supply ramp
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
on commit ee2f6ef (2026-12-25), named run ee2f6ef in this document. The
clean-clone run of commit 973b2a3 (2026-12-26), whose benches solve with
KLU and stop sooner, gave every row's worst figure of the table below to
the printed digits, except model_agreement (0.0045 mV at fast). In
signoff/bgr.toml the bipolar array, the resistor array and the mirror are
simulated from the netlists extracted from their layouts (devices and
wiring capacitance), and the seven other leaf cells from their schematics.
This netlist is called the extracted core. The wiring of the core's top
level between the blocks is in neither (section 10).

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
Vref at tt (vref_typ)                        0.570 to 0.630 V  0.6006 V            0.6006 V     tt, 27 C                   ee2f6ef, extracted
Vref, nominal devices (vref_corners)         0.570 to 0.630 V  0.6006 V            0.5966 V     fast, 125 C                ee2f6ef, extracted
                                                                                                (0.6026 V at slow)
Vref over mismatch (vref_window)             0.570 to 0.630 V  0.5930 to 0.6138 V  0.6208 V     slow, 125 C, sample 1      ee2f6ef, extracted
                                                               (27 C)                           (lowest 0.5880 V at fast,
                                                                                                125 C, sample 19)
tempco, box method (tempco)                  at most 50 ppm/C  13.68 ppm/C         21.96 ppm/C  fast (ff, 3.63 V)          ee2f6ef, extracted
tempco, stretch (tempco_stretch)             at most 30 ppm/C  13.68 ppm/C         21.96 ppm/C  fast (ff, 3.63 V)          ee2f6ef, extracted
settling to 1 % (startup)                    at most 20 us     10.91 us            10.99 us     fast, 125 C                ee2f6ef, extracted
settling, 40 samples (startup_mismatch)      at most 20 us     slow only           10.88 us     slow, -40 C, sample 23     ee2f6ef, extracted
                                                                                                (least 10.80 us)
peak Vref at start-up (vref_peak)            at most 1.2 V     0.6011 V            0.6095 V     fast, 125 C                ee2f6ef, extracted
error loop margin (pm_error)                 at least 55 deg   65.5 deg            64.2 deg     slow, -40 C                ee2f6ef, extracted
booster A margin (pm_boost_a)                at least 55 deg   85.4 deg            84.8 deg     fast, 125 C                ee2f6ef, extracted
booster B margin (pm_boost_b)                at least 55 deg   85.4 deg            84.7 deg     fast, 125 C                ee2f6ef, extracted
output booster margin (pm_boost_out)         at least 55 deg   85.4 deg            84.7 deg     fast, 125 C                ee2f6ef, extracted
buffer margin, 50 pF (pm_buffer)             at least 55 deg   73.7 deg            66.2 deg     fast, 125 C, worst code    ee2f6ef, extracted
PSRR at 1 kHz (psrr_1k)                      at least 50 dB    90.5 dB             79.5 dB      fast, 125 C                ee2f6ef, extracted
PSRR at 100 kHz (psrr_100k)                  at least 30 dB    39.1 dB             35.5 dB      fast, 125 C                ee2f6ef, extracted
supply current, buffer off (idd)             at most 40 uA     33.00 uA            33.00 uA     tt only, 27 C              ee2f6ef, extracted
PAD against VA, 50 pF (pad_vbe)              at most 10 mV     1.94 mV             2.14 mV      fast, 125 C, sample 33     ee2f6ef, extracted
PAD against VPTAT, 50 pF (pad_ptat)          at most 10 mV     1.97 mV             2.14 mV      fast, 125 C, sample 33     ee2f6ef, extracted
PAD against VREF, 50 pF (pad_vref)           at most 10 mV     1.94 mV             2.12 mV      fast, 125 C, sample 33     ee2f6ef, extracted
model against transistors (model_agreement)  at most 2 mV      0.0031 mV           0.0043 mV    fast, 125 C                ee2f6ef, model
model's own Vref at 27 C (model_vref)        0.570 to 0.630 V  0.6006 V            0.6038 V     slow                       ee2f6ef, model
                                                                                                (0.6038 V at slow)
booster A loop gain (boost_gain_a)           at least 40 dB    50.90 dB            47.97 dB     slow, 100 Hz               ee2f6ef, extracted
booster B loop gain (boost_gain_b)           at least 40 dB    50.92 dB            47.99 dB     slow, 100 Hz               ee2f6ef, extracted
output booster loop gain (boost_gain_out)    at least 40 dB    50.91 dB            47.98 dB     slow, 100 Hz               ee2f6ef, extracted
bench failures (logic_bench)                 0                 0                   0            Icarus, zero delay         ee2f6ef, RTL
unknown outputs after reset (logic_reset)    0                 0                   0            Icarus, zero delay         ee2f6ef, RTL
routing violations (logic_route)             0                 0                   0            stock flow                 ee2f6ef, gate level
slack at slow (logic_slack_slow)             at least 0 ns     3.334 ns            3.334 ns     slow Liberty, 5 % derate   ee2f6ef, gate level
slack at fast (logic_slack_fast)             at least 0 ns     3.723 ns            3.723 ns     fast Liberty, 5 % derate   ee2f6ef, gate level
===========================================  ================  ==================  ===========  =========================  ==================

The specification's binding rows are on transistors and the stretch rows
(tempco_stretch, psrr_100k) gate nothing. vref_peak, model_vref and the
three booster gain rows are the project's own: the peak against the ADC's
1.2 V supply, the model's Vref against the window, and each booster's loop
gain at 100 Hz, on which the regulated cascodes rest. In run ee2f6ef every
row was met, the four planted faults were caught, and each of the four
configurations ended SIGNOFF PASS. The error loop crosses unity gain at
0.62, 0.71 and 0.50 MHz at tt, slow and fast, and the boosting loops near 10
MHz.

signoff's own table of the run marks every row "on the schematic", because
seven of the ten leaves are simulated from their schematics. The netlist of
each run (for example spec/op/tt/cells.spice) holds bgr_qarray, bgr_rarray
and bgr_mirror as extracted from their layouts, with nets named by their
coordinates and 899 wiring capacitors in bgr_rarray alone (read in run
ee2f6ef).

3.3 Vref over temperature and mismatch
--------------------------------------

The tempco sweeps of run ee2f6ef (extracted core, nominal devices, one
supply ramp at each temperature) give the range of Vref from -40 to 125 C
in the following table.

======  ===================
corner  Vref range (V)
======  ===================
tt      0.5993 to 0.6006
slow    0.6026 to 0.6040
fast    0.5966 to 0.5988
======  ===================

The spread over mismatch in the window row of run ee2f6ef (extracted core,
40 samples at each point) is given in the following table.

======  =======  ===================  ==============
corner  temp     Vref range (V)       sigma of Vref
======  =======  ===================  ==============
tt      -40 C    0.5926 to 0.6106     4.13 mV
tt      27 C     0.5930 to 0.6138     4.72 mV
tt      125 C    0.5907 to 0.6165     5.73 mV
slow    -40 C    0.5949 to 0.6131     4.15 mV
slow    27 C     0.5961 to 0.6170     4.73 mV
slow    125 C    0.5950 to 0.6208     5.75 mV
fast    -40 C    0.5912 to 0.6091     4.12 mV
fast    27 C     0.5912 to 0.6118     4.70 mV
fast    125 C    0.5880 to 0.6138     5.72 mV
======  =======  ===================  ==============

All 360 runs hold the window, the nearest 9.2 mV from its upper edge and
18.0 mV from its lower edge.

3.4 Drawn blocks alone
----------------------

Each drawn block has a configuration of its own, with that block extracted
and the other leaves as schematics, which holds the tempco row. The
figures of run ee2f6ef are given in the following table, in ppm/C.

==========  =======  =======  =======  =======
block       tt       slow     fast     limit
==========  =======  =======  =======  =======
bgr_qarray  13.68    13.55    21.96    50
bgr_rarray  13.66    13.56    21.94    50
bgr_mirror  13.66    13.55    21.94    50
==========  =======  =======  =======  =======

4. Typical performance curves
=============================

Each curve below is drawn from the data of the run named in its caption.

.. figure:: plots/vref_temperature.png
   :width: 90 %

   Vref against temperature on nominal devices at tt, slow and fast, from
   the tempco sweeps of run ee2f6ef on the extracted core.

.. figure:: plots/psrr.png
   :width: 90 %

   Supply rejection of Vref against frequency at tt, slow and fast, from the
   psrr bench of run ee2f6ef on the extracted core. It falls to about 9 dB
   near 1 MHz, the error loop's crossover, where no row of the
   specification applies.

.. figure:: plots/startup.png
   :width: 90 %

   Vref after a 10 us supply ramp at tt, slow and fast, from the startup
   bench of run ee2f6ef on the extracted core.

.. figure:: plots/vref_histogram.png
   :width: 90 %

   Vref over the 360 mismatch runs of the window row in run ee2f6ef on the
   extracted core.

.. figure:: plots/model.png
   :width: 90 %

   Vref of the model against the tempco sweeps of the transistors at tt,
   slow and fast, from the run named in section 6.

.. figure:: bgr_qarray.png
   :width: 70 %

   bgr_qarray as drawn by layout/bgr_qarray.tcl, DRC clean with an LVS
   match in run ee2f6ef.

.. figure:: bgr_rarray.png
   :width: 70 %

   bgr_rarray as drawn by layout/bgr_rarray.tcl, DRC clean with an LVS
   match in run ee2f6ef.

.. figure:: bgr_mirror.png
   :width: 70 %

   bgr_mirror as drawn by layout/bgr_mirror.tcl, DRC clean with an LVS
   match in run ee2f6ef.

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
100 kHz                     225.7 nV/sqrt(Hz)
10 Hz to 100 kHz            84.05 uV rms
==========================  ==================

The figures come from ``make noise`` (runs/noise.toml, extracted core) at
``make noise`` on commit ee2f6ef (2026-12-25). MOS flicker noise makes 80 %
of the power at 1 kHz, and over the band the error amplifier gives 40 % of
the power, the mirror 31 %, the resistor array 21 % and the bipolar array 8
%. Every rppd device has a thermal noise source in the run. Their part at 1
kHz, 127.6 nV/sqrt(Hz), agrees with the 122.3 nV/sqrt(Hz) that the model's
small-signal equations give for the thermal noise of R1, R2A, R2B and R3
(section 6).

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
tt       0.0031 mV           125 C           0.6006225 V     0.6006248 V
slow     0.0034 mV           125 C           0.6038037 V     0.6038067 V
fast     0.0043 mV           125 C           0.5986548 V     0.5986572 V
=======  ==================  ==============  ==============  ===============

The figures come from the model bench of run ee2f6ef on nominal devices,
with the transistors' Vref from the tempco deck on the extracted core.

The parameters are fitted at each of the tempco bench's twelve temperatures:
NF and IS of each diode group from bgr_qarray with forced currents near the
loop's own, the leak of 128 open-emitter units from 0.05 to 0.9 V, the four
strings of bgr_rarray at forced node voltages, the mirror ratios from
bgr_mirror with its boosters and bias at the node voltages of the model, and
the amplifier's offset from bgr_erramp at the mirror's gate voltage. On
nominal devices the mirror ratios are 1 to nine digits and the offset is
-3.8 to -7.9 uV in run ee2f6ef, which moves Vref by about 30 uV. The model's
own Vref at 27 C is held to the Vref window by the project's row model_vref,
so that a wrong part in a drawn block shows in the model's prediction.

Records too long for CI come from the model (``make model-records``). The
spread of Vref from the kit's 10 % area sigma of each npn13G2 unit,
through the model, is 3.71 mV at 27 C and 5.01 mV at 125 C, against 3.29
and 4.45 mV from the bipolar group run of section 10.5 (20 samples). The
root sum of squares of the group runs is 5.22 and 6.05 mV, against 4.72
and 5.73 mV over the 40 samples of the window row at tt.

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

The figures come from run ee2f6ef. Setup binds at both corners: the same
8 ns input and output delays stand for the earliest and the latest
arrival, so the hold slack is 16 ns plus the path (16.36 ns at slow). The
timing script requires every driver to carry the extracted parasitics.

The testbench makes 400 checks: every pair of the eight pin states in
every order of pin changes, each state in between checked against the
table and against more than one switch on, and 16 reset cases with EN low
and each select at x, z, 0 and 1. The routed block sits in a 95 um die
with about 100 um2 of cells, the smallest for which the platform's power
grid was built. Both timing corners read the one parasitics file that the
kit's extraction rules give. The decode takes about 0.7 ns at the slow
corner of the 4 ns budget.

8. Layout
=========

Three blocks of the core are drawn in Magic by short Tcl scripts
(layout/bgr_qarray.tcl, layout/bgr_rarray.tcl, layout/bgr_mirror.tcl):

- bgr_qarray is a 16 x 24 array of the kit's npn13G2 cell. Q1's 16 units
  sit in four 2 x 2 quads, mirrored about both axes and ringed by Q2's 128.
  The 112 leak units on VA form two rings around them, and the 128 on VREF
  four rows above and four below. The outer units serve as dummies.
- bgr_rarray is one row of 109 rppd bars of 0.5 x 10 um (R1, R2A, R2B and
  R3 interdigitated), with a dummy at each end.
- bgr_mirror holds the mirror PMOS in one column in the order D A B O O B A
  D (D a dummy), with the three cascodes beside them.

Extraction is capacitance only, and wire resistance is not extracted. The
results of each block's own configuration in run ee2f6ef (report.json) are
given in the following table. Each of the three ended SIGNOFF PASS.

==========  ===============  ==========  =========  ===========  ==========
block       size (um)        area (um2)  DRC        LVS          wiring C
==========  ===============  ==========  =========  ===========  ==========
bgr_qarray  134.7 x 172.9    23289.6     clean      384 devices  1318 fF
bgr_rarray  107.8 x 14.2     1533.2      clean      107 devices  197 fF
bgr_mirror  22.8 x 36.7      837.3       clean      6 devices    53.6 fF
==========  ===============  ==========  =========  ===========  ==========

LVS matched 5 ports on bgr_qarray and bgr_rarray and 11 on bgr_mirror.
Density rules, which signoff runs only on cells marked for them, and
antenna rules were not run. The planted layout fault (a Q2 emitter moved
to VA) was caught by LVS in the same run.

layout/rule_margins.py measures two of the kit's rules on each GDS and
prints each as a margin (``make margins``). These are the largest distance
from an N+ area outside a well to a substrate tie (LU.b, 20 um) and the
space beside wide lines on Metal1 to Metal5 and TopMetal2. The kit's deck
inside ``signoff run`` remains the gate. The figures of ``make margins`` on
the GDS of run ee2f6ef (design notes, section 7) are given
in the following table, in um. A dash means that the block has no such
shape.

==========================  ==========  ==========  ==========
figure                      bgr_qarray  bgr_rarray  bgr_mirror
==========================  ==========  ==========  ==========
N+ areas outside a well     384         0           0
largest distance to a tie   2.10        -           -
LU.b margin (20 um)         17.90       -           -
Metal1 wide-line margin     0.205       -           0.880
Metal2 wide-line margin     4.610       -           0.360
Metal3 wide-line margin     0.160       -           -
Metal4 wide-line margin     0.760       -           -
Metal5, TopMetal2           -           -           -
==========================  ==========  ==========  ==========

The smallest margin is 0.16 um on Metal3 in bgr_qarray, a space of 0.40 um
between wide lines against the 0.24 um that the rule asks.

9. Application and use
======================

VREF is the drain of the output cascode into R3, so its source resistance
is about 117 kOhm and it must see no DC load. It is meant for the ADC's
input of 2 pF, the load of every bench. A leak of 1 GOhm from VREF to VSS
moved Vref by -0.071 mV (design notes, section 6, schematic, tt, 27 C). A
sampling input takes charge from VREF at each sample, and only the 2 pF
load has been simulated.

The IP starts from the supply ramp without a reset or an enable. From a
10 us ramp Vref settles within 1 % in at most 10.99 us and never rises above
0.6095 V (run ee2f6ef, extracted core), well below the ADC's 1.2 V supply.
Ramps of 1 us and 1 ms, run outside CI, are given in section 10.

For test, EN is driven high, which powers the buffer, and SEL1 and SEL0
pick the channel. PAD drives the tester's 50 pF. In the test-mode bench
the pins are driven through 1 kOhm with 20 ns edges and PAD is read 9.9 us
after each code change, where it lies within 2.14 mV of the selected node
(run ee2f6ef, extracted core). The PTAT code reads VPTAT referred to VSS,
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
                              other leaves is not drawn, and its estimated
                              loads were dropped when the extracted blocks
                              came in, so it is in neither netlist
EN at half supply             241 uA at tt (section 9), so the EN input is
                              to be redrawn to draw no current between the
                              rails
decoder against its RTL       no bench compares the transistor decoder with
                              rtl/bgr_testctl.sv over the eight pin states
loops at fs, 3.63 V, 125 C    no operating point for the three runs with the
                              buffer on, outside CI (section 10.2)
kit deck, wide metal          the kit's DRC deck does not measure two wide
                              lines facing each other, which
                              layout/rule_margins.py does
kit deck, LU.b                the kit's DRC deck flags only an N+ area wholly
                              beyond 20 um of every tie, where the rule
                              reads from the farthest point
============================  ==============================================

The last two are findings about the kit's deck, outside the project. The
plan aims at a Vref spread of at most 6 mV (one sigma) at every corner and
temperature. Run ee2f6ef gives 4.12 to 5.75 mV. The area mismatch of the
bipolar units is its largest part, about a third of the variance at 27 C
and nearly half at 125 C in the group runs. Two runs outside CI, on the
schematic, give more than 6 mV at 125 C (sections 10.2 and 10.5).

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
signoff/bgr.toml (extracted core, 2026-12-25). The ramps are given in the
following table, with the 10 us ramp of run ee2f6ef for comparison.

======  ======  ===========  ========  ==========================
corner  ramp    settle (us)  peak (V)  source
======  ======  ===========  ========  ==========================
tt      10 us   10.91        0.6011    ee2f6ef, extracted
slow    10 us   10.86        0.6026    ee2f6ef, extracted
fast    10 us   10.99        0.6095    ee2f6ef, extracted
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
