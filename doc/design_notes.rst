==========================================
0.6 V Reference Design Notes
==========================================

1. Design failures
==================

Each failure met while the first cut was built is kept below with its cause
and its fix. The figures come from ``signoff sim signoff/bgr.toml BENCH
--corner CORNER --samples 0`` on the schematic, run on 2026-12-25 unless a
note gives another run.

1.1 Bipolar array as one instance
---------------------------------

Q2 was first drawn as one npn13G2 instance with Nx = 128. The transient from
the supply ramp stopped with a time step too small inside that instance. The
kit's card scales its areas and thermal resistance with Nx, and the run failed
only for the large value. The arrays are now 16 and 128 separate instances
with Nx = 1 (xschem instance arrays Q1[15:0] and Q2[127:0]), which the
mismatch budget asks for anyway, because the kit draws each instance's area
on its own.

1.2 Temperature sweep of the operating point
--------------------------------------------

A DC sweep of temperature carried the solution of one point into the next,
and at the cold end it stayed in the start-up's low-current state. The
tempco bench now starts every temperature from a fresh supply ramp, a
transient of 30 us, and takes Vref at its end. This is the state that the
IP reaches at power-up at that temperature.

1.3 Comparison operators in ngspice control scripts
---------------------------------------------------

The first settling measure in the start-up bench compared a vector with
``>``. Inside a control block this is output redirection, so the line wrote a
file and left the vector unchanged, and the figure was wrong without any
error. The measures now run in ``benches/measure.py`` on the vectors that each
deck writes, with unit tests of known answers in ``tests/test_measure.py``.
Comparisons that stay in the decks use ``lt`` and ``gt``.

1.4 Operating point of the ac benches
-------------------------------------

The psrr and loops benches need a DC operating point, and ngspice's own
search fails on this circuit. From zero, Newton iteration, gmin and source
stepping stall on the inner nodes of the rppd strings and can end in the
start-up's zero state; the transient fallback (``optran``) stops with "time
step too small" and NaN in every node on some pin states and corners, and
node guesses on the 35 main nodes alone did not help. A transient from a
supply ramp, as in the op bench, reaches the working state every time.

The benches now run that transient first, from a supply that a parameter
starts at zero, copy the settled voltages of the named nodes (the main
nodes, the buffer's inner nodes and the test decoder's outputs and stacked
nodes) into parameters (``benches/guesses.inc``, typed out by
``benches/guesses.py``), and only then ask for the operating point at the
full supply, by Newton iteration from those guesses with ngspice's fallbacks
behind it. Each bench writes the operating point's Vref down, and the
measurement refuses a run outside 0.5 to 0.7 V. The first cut also guessed
the 102 inner nodes of the resistor strings at their share of the string's
top node; those guesses went when the drawn core came in (note 1.15).

Three faults showed on the way. Without the test decoder's outputs among the
guesses, Newton iteration failed for the runs with the buffer on, where
those outputs sit at the rails while a guess-less start holds them at 0 V;
with them, it converged at tt, slow and fast. A transient operating point (``optran``)
that starts from the guesses converged where Newton iteration failed, but
signoff voids any run whose log holds an ngspice error, so a bench that tried
one way after the other could not stand. And a 20 us transient operating
point leaves a slow node unsettled: the error loop's margin read 103 and
74.8 degrees from two such points at tt, against 62.2 degrees from a DC
solution (Newton iteration with gmin stepping), although Vref agreed to
10 uV. The loops bench now takes
Newton's solution in every run: 62.2, 58.4 and 66.3 degrees for the error
loop at tt, slow and fast.

A shunt of 1 TOhm from every node to ground (``.option rshunt``), tried on the
way, moved Vref by 70 uV, and 1 GOhm moved it by 66 mV. The shunt also loads
the inner nodes of every device, and section 6 gives the shift for a 1 GOhm
leak on each named net of the core instead.

1.5 Floating buffer enable
--------------------------

A first decoder drove its inverted enable onto an internal net and left the
port BUF_ENB open. The buffer's bias leg floated on, pulled VBP to VDD and
starved the error amplifier, and Vref settled at 2.1 V. BUF_ENB is now the
output of the EN inverter, and bgr_testbuf parks every bias node when BUF_EN
is low. The op bench reads Vref 0.6008 V and 29.44 uA at tt with the test pins
held low.

1.6 Self-heating node of the replica
------------------------------------

The tempco bench stopped at 20 C, 4.3 us into the ramp, with "The temperature
limiting function received NaN" in a unit of the start-up replica, where the
current is near zero. The card's self-heating node (``selft = 1`` by default)
served no purpose at these currents: a Q1 unit at 125 nA and 0.65 V heats by
about 1 mK. Every npn13G2 instance of bgr_qarray and bgr_startup now passes
``selft=0`` through its xschem instance format. The tempco run at tt then
gave 12.2 ppm/C.

1.7 Time step after the test enable
-----------------------------------

In the first whole sign-off run, mismatch sample 3 of the testmode bench at
the fast corner stopped with a time step too small at 12.008 us, just after
EN rose. The same deck ran through when the transient's step was held to
20 ns, the length of the pins' edges, and also with a slower edge or a looser
truncation tolerance. The bench now holds the step to 20 ns (about 7 s a
run), and its 40 samples at fast give 2.43 mV at most.

1.8 Spread of Vref over mismatch
--------------------------------

In the first whole sign-off run (2026-12-25) the vref_window row missed in 3
of its 360 runs, all at the fast corner, the worst 0.5682 V at 125 C. The
spread is about 11 mV (one sigma) at every corner and temperature. Runs of
the op bench at tt and 27 C with one group of the kit's mismatch switched on
at a time (8 to 12 seeds each) gave 13.9 mV for the MOS devices, 2.1 mV for
the resistors and 2.3 mV for the bipolars. Among the MOS blocks the error
amplifier gave 15.3 mV and the mirror 1.7 mV, and the rest nothing that
shows. An offset between VA and VB reaches Vref times R3/R1, which is 4.5.

The kit gives the hv NMOS 7 mV um of threshold mismatch, so the first
stage's 1/8 um mirror load carries 2.5 mV a device. A first attempt took the
input pair from 8/4 um to 16/8 um, which moved the range of 120 samples at tt
only from 0.5711 - 0.6219 V to 0.5720 - 0.6235 V, and made one operating
point of the loops bench at slow fail, so it was taken back. A longer load
raises its gate voltage, and the load's drain (D1, 1.09 V at tt) must stay
below about VA plus the PMOS threshold for the pair to stay saturated,
which at 125 C is by estimate near 1.1 V. The first stage was then resized as section 3
describes, and the row is met.

1.9 Figures from a core that never started
------------------------------------------

The start-up measurement took its final value from the run's own end, and
the test-mode measurement compared the pad with the selected node. A core
left in its zero state would have given a settling time near zero and pad
errors near zero, and both rows would have passed. Both measurements now
refuse a run whose Vref lies outside 0.5 to 0.7 V (at the end of the
start-up run, and at each test-mode sample), with unit tests on a dead core.

1.10 Leak units with base and emitter on one node
-------------------------------------------------

The first leak units on VA had emitter, base and collector all on VA. With
them, Newton iteration failed on the operating point of the ac benches at
27 C. A reduced deck showed the cause: any npn13G2 instance whose base and
emitter share a node and which carries no current makes the iteration fail.
The leak units now leave the emitter open. They keep the collector-substrate
and base-collector junctions on their node, which is what they are there
for, and the ac benches converge by Newton iteration at every corner.

1.11 Time step at the cold slow corner
--------------------------------------

One mismatch sample of the op bench (slow, -40 C, sample 11) stopped with a
time step too small on the supply ramp. With ``abstol`` raised from the
default 1 pA to 1 nA the sample ran through, and a run of the same sample by
the trapezoidal method gave the same Vref to 1 nV. Every configuration now
sets ``method=gear reltol=1e-4 abstol=1e-9 itl4=100``, except that of
bgr_qarray alone (note 1.14).

1.12 The step in Vref at 125 C
------------------------------

Section 4 gives the cause and the fix: the collector-substrate leakage of the
bipolar units, which the mirror copied into R3.

1.13 Supply current with the select pins at half the supply
-----------------------------------------------------------

The decoder's select inputs drove plain hv inverters. With SEL1 and SEL0
held at VDD/2, which an open pin under a weak pull-down can reach for a
while, the first run of the select_mid bench drew 119.5 uA at tt. The select
inverters are now gated by EN (a series PMOS and NMOS on each,
MPSEL1E/MNSEL1E and MPSEL0E/MNSEL0E), so that with EN low no select inverter
conducts; section 8 gives the figure of the run.

1.14 Extracted bipolar units lose selft=0
-----------------------------------------

The extracted netlist of bgr_qarray names each unit by the kit's device
alone, so the schematic's ``selft=0`` (note 1.6) is lost and the card's
default self-heating node comes back. On the supply ramp of the tempco bench
the thermal nodes stalled the time step, and with the default ``trtol`` of 7
a leak unit's open emitter drove its thermal node to NaN at fast and 55 C.
signoff/bgr_qarray.toml gives 100 Newton iterations a time point
(``itl4=100``) and ``trtol=1``. At tt, slow and fast the tempco figure came
within 0.01 ppm/C of runs of the same extracted netlist with ``selft=0``
on each unit, and the tighter step moved no settled Vref at tt or fast by
more than 0.01 uV.

signoff/bgr.toml first kept the default ``trtol``. Its first whole run on the
extracted core (the clean-clone CI run of 2026-12-25 on commit 0d3f508)
lost six of its transients the same way: one op sample (fast, -40 C,
sample 8, on the supply ramp) and five test-mode samples (tt 6 and 14, fast
4, 7 and 21, just after EN rose), each with a time step too small in a leak
unit on VA (X0 or X383). With ``trtol=1`` the same six decks ran through (op:
Vref 0.5970 V; test mode at tt, sample 6: pad errors 0.60 to 0.62 mV), each
taking about a third longer, and bgr.toml now sets it.

1.15 Operating point of the ac benches on the drawn core and at 125 C
---------------------------------------------------------------------

Two faults showed once the ac benches ran on the extracted core and at the
crossings.

On the extracted core every loops and psrr run stopped at once with a
nodeset syntax error: the guesses named the inner nodes of the schematic's
resistor strings (``xrarray.n1[0]`` and so on), and the extracted bgr_rarray
names them by their coordinates. The resistor-string guesses were dropped.

In the first crossings run the loops bench found no operating point at
slow_hot (ss, 2.97 V, 125 C) and fs_high_hot (fs, 3.63 V, 125 C), in its runs
with the buffer on. The transient from the supply ramp reached the working
state (at slow_hot, buffer reading VBE: Vref 0.6036 V, PAD 0.4669 V against
VA 0.4672 V), but Newton iteration from the guesses, gmin stepping, source
stepping and the transient operating point all failed, the last with a time
step too small in a Q1 unit. Copies of the deck that ran one case alone at
slow_hot gave:

- buffer on VBE, Newton iteration with 1000 steps instead of the default
  100 (``option itl1=1000``): gmin stepping completed, Vref 0.603555 V, the
  transient's value;
- buffer on VPTAT, the same: every fallback failed, and with 5000 steps the
  transient operating point ended in a wrong state, Vref 0.1815 V, which the
  measurement refuses;
- buffer on VPTAT, 1000 steps and a smaller pivot threshold
  (``pivtol=1e-20 pivrel=1e-5``, from 1e-13 and 1e-3): gmin stepping
  completed, Vref 0.603555 V; a shunt of 1 POhm on every node did as well,
  a larger gmin (1e-10) did not;
- a transient operating point straight from the guesses (10 ns steps,
  50 us), and one that ramps the sources itself (``optran 0 0 0 10n 100u
  10u``): time step too small at once, at slow_hot and at ss_bcs;
- every node's settled voltage from the transient as a nodeset (written by
  ``wrnodev``, read by a second load of the deck): converged at slow_hot and
  fs_high_hot, but on the extracted core at tt the psrr run then failed
  every fallback, so this was not kept.

The benches now take the named guesses without the resistor strings and set
``itl1=1000 pivtol=1e-20 pivrel=1e-5`` before their operating point, which
changes how the solver reaches the point and not the circuit. The operating
points of all seven loops runs then converged on the extracted core at tt,
slow and fast, and on the schematic at eight of the nine crossings; section
8.1 gives the ninth.

1.16 EN input at half the supply
--------------------------------

With EN, SEL1 and SEL0 held at VDD/2 through 1 kOhm the select_mid bench
drew 241 uA at tt. EN's input inverter switched near 1.5 V and read 1.65 V
as high, so the gating of note 1.13 was open and the test buffer was
powered. An operating point of the same state (240.96 uA) divides the
current as in the following table.

==========================================  ============
path                                        current (uA)
==========================================  ============
EN input inverter MPBUF_ENB/MNBUF_ENB       43.0
SEL1 gated inverter                         39.6
SEL0 gated inverter                         39.6
NOR3 to S_VBE, SEL1 and SEL0 at mid         24.0
test buffer, powered (output stage 55.8)    61.3
core and bias                               33.4
==========================================  ============

A Schmitt stage was drawn for EN in which every path from VDD to VSS runs
through a long device (MNEN_1 0.3/150 um, MPEN_1 0.3/10 um, feedback MNEN_FB
0.3/80 um and MPEN_FB 0.3/60 um), with both thresholds above VDD/2, followed
by an inverter of long devices (EN_INT) that gated the select inputs and
drove BUF_ENB. Four versions were run: every device long with the feedback
from the stage output (the buffer was powered during the supply ramp), the
feedback from BUF_ENB (1.5 to 2 us late, and up to 45 uA in the next
inverter at DC), short inner devices with 0.45 um inverters behind (the
test-mode transient at tt stopped on a time step too small in the leak unit
X383 of the extracted bipolar array as BUF_ENB began to fall), and long
inverters behind with BUF_EN up 0.58 us after the EN edge. The last gave
the figures below (``signoff sim``, nominal devices, 2026-12-25, select_mid
through runs/startup_extras.toml on the schematic and the others through
signoff/bgr.toml with the core extracted), each against the same deck with
the inverter input.

========================================  ===============================  =========
run                                       Schmitt input                    inverter
========================================  ===============================  =========
select_mid tt, en_half=1                  33.46 uA, Vref 0.6006 V          241 uA
select_mid tt, EN low                     33.37 uA                         33.37 uA
select_mid slow, en_half=1 and EN low     30.88 and 30.83 uA               not run
select_mid fast, en_half=1 and EN low     36.14 and 36.01 uA               not run
op tt                                     0.6006 V, 33.00 uA               same
testmode tt, slow, fast (worst channel)   0.215, 0.171, 0.332 mV           same
startup tt, slow, fast                    10.91, 10.86, 10.99 us           same
========================================  ===============================  =========

EN switched at 0.687 VDD rising and 0.538 VDD falling at tt, and at 0.672
to 0.708 VDD rising and 0.507 to 0.567 VDD falling over tt, ss, ff, sf and
fs at -40 and 125 C and 2.97 and 3.63 V, with the decoder alone.

The stage lags a fast supply ramp with EN low, because its pull-up charges
the feedback gates. On a 1 us ramp at tt BUF_EN and S_VBE followed the
supply from 0.36 to 0.53 us, up to 1.66 and 1.64 V, where the inverter input
keeps them at 0.37 and 0.22 V, and on the 10 us ramp S_VBE reached the
supply near VDD = 1.0 to 1.17 V, in copies of the start-up bench on the
core's schematic that saved the decoder's outputs (2026-12-25, not kept).
In the model bench's tempco run at tt
(``signoff sim signoff/bgr.toml model``, working tree on commit 0dabefd,
core extracted), the transients at -10, 55 and 100 C then stopped at 3.0 to
3.3 us of the ramp on a time step too small in open-emitter leak units of
the extracted array (X383, X0), where the same deck with the inverter input
ran through. The decoder was returned to its inverter input, and the case
stays in the pending list. The fix must hold the stage's nodes at their
rails during the ramp before its thresholds can be kept.

1.17 A lost booster loop with no row to fail
--------------------------------------------

The planted fault in which booster B senses XA instead of XB was first aimed
at pm_boost_b. In the clean-clone run of commit 46f7d0d its loop gain read
0.0019 (-54 dB) at 100 Hz, so the loops measurement found no crossover and
printed no figure at all, and the sign-off run's fault check counted the row
as not measured rather than as failed. No row held the booster's loop gain
itself, which is what the regulated cascode needs. The loops measurement now
prints each loop's gain at 100 Hz, the start of the bench's sweep, which it
checks. It leaves out only the margin of a loop whose gain there is not
above unity, refuses a loop whose feedback is positive there, and the
project's rows boost_gain_a, boost_gain_b and boost_gain_out hold each
booster to at least 40 dB (48 to 52 dB at tt, slow and fast in that run).
With the fault, boost_gain_b reads -54.4 dB at tt and fails (``signoff sim``
on a patched copy, 2026-12-25).

1.18 Time step of the faster benches
------------------------------------

CI took 3139 s on eight cores (run 1b192fa), mostly in the op, test-mode
and start-up benches, whose every step costs a factorisation of the whole
IP. With ``option klu`` the factorisation of this circuit takes about a
fifth of the time of Sparse 1.3, ngspice's default here, and the op bench
gave the same Vref to 1 nV. Looser steps were tried next, each on the
extracted core with ``signoff sim`` on scratch configurations outside
signoff/ (2026-12-26):

- The tempco deck with KLU and a 200 ns step stopped at 70 and 85 C on a
  time step too small in the leak unit X0 of the extracted array, 4.27 us
  into the supply ramp. The same deck with Sparse 1.3 stopped there too,
  and with a 100 ns step both ran through. The tempco deck keeps 100 ns and
  the op deck 50 ns.
- The test-mode bench with pin edges of 300 ns and a step of 100 ns, over
  its 40 samples at tt, slow and fast, stopped in 26 of 120 runs (17 at
  tt, 7 at slow, 2 at fast) on a time step too small in the leak unit X383
  or X0, most of them 0.1 us after EN began to rise. With 300 ns edges and
  the 20 ns cap, sample 4 at tt still stopped, 0.1 us after the SEL0 edge,
  where Sparse 1.3 ran through. With the 20 ns edges and cap of note 1.7,
  KLU ran all 120 through, with the pad errors of run 1b192fa.
- The start-up bench with a 100 ns step settled within 0.03 us of run
  1b192fa, but its peak read 0.60146 V against 0.60109 V at tt, because the
  coarser step cut the overshoot's shape. It keeps its 20 ns step.
- The loops bench with KLU found no operating point at slow (singular
  matrix on inner nodes of the resistor array), so the ac benches keep
  Sparse 1.3.

Every stop was in an open-emitter leak unit of the extracted array, whose
self-heating node the extraction restores (note 1.14), and each solver met
it on other samples, so a stop on a few samples says nothing about the
rest. The benches therefore changed only their solver and their stop times,
and section 14 compares their figures with run 1b192fa.

1.19 Strings returned through the guard ring
--------------------------------------------

The first drawing of bgr_rarray landed the feet of all four strings on the
block's guard ring, a loop of 0.16 um Metal1 241 um round, 93.6 to
129.8 um along it from the VSS label, so their 13.2 uA crossed about 100 um
of it, and R1 and R3 were linked by single vias and 0.2 um Metal2 links
(125 and 300 Ohm).
Extraction holds no resistance, so no sign-off run saw it. With those
resistances added to the extracted netlists, Vref moved by -1.72 mV and its
slope by -15.3 ppm/C at tt, and the box coefficient rose from 13.68 to 25.55
ppm/C at tt and from 21.95 to 37.49 ppm/C at fast (section 15.3). The array
was redrawn: each foot on a port of its own and a ground star one level up,
the guard ring carrying no string current, R1 contiguous at the centre, and
every link of every string on Metal1, so that a string changes layer only
at its two exits, each on a via array. The same check then gives -17 uV and
+0.02 ppm/C.

1.20 Q1 sweep stalled with its emitters on a strap
---------------------------------------------------

Once Q1's emitters reached ground through their star strap in the model's
deck of bgr_qarray, the first point of the Q1 current sweep at 85 C stalled
in true gmin stepping at tt, with the kit card's temperature limiter fed a
NaN from a leak unit's thermal node, where the deck with the emitters on
ground ran through. A nodeset of 0 V on Q1's emitters, KLU, or a gmin of
1e-10 S each ran the point through, in copies of the deck at that
temperature alone (2026-12-26). The deck keeps the nodeset, which changes
no solution, and the model agreed within 3.4, 3.9 and 4.5 uV at tt, slow
and fast (``signoff sim signoff/bgr.toml model prediction`` on the circuit of
commit f635b6e).

1.21 Operating point at fast with the ground star
-------------------------------------------------

With the ground star in the core, the loops bench at fast found no
operating point for its runs with the buffer on: gmin stepping, true gmin
stepping and source stepping all failed, and the transient operating point
that ngspice falls back on had not ended after 20 minutes. The booster
fault's boost bench at fast stopped the same way, at the fault check's time
limit of 30 minutes (``signoff run signoff/bgr.toml --only faults`` on
commit f635b6e). The new nodes, Q1's emitters and the strings' feet a few
microvolts above ground, were the only ones that the operating point did
not start from the transient's settled value. In a copy of that run's deck
with the five nodes among the guesses, the three buffer-on runs found their
operating point and ran through in under seven minutes, where the copy
without them was still in the transient operating point. benches/guesses.py
now names them.

2. Start-up ramps
=================

The start-up bench records the highest Vref that the ADC input sees during
power-up (``vref_peak_v``), and the row vref_peak of signoff/bgr.toml holds
it to 1.2 V, the ADC's own supply, at every corner. The start-up pull-down on G is a 0.45/10 um
device that sinks a few microamperes, so it never drives the mirror gates
hard to ground, and Vref rises with the loop instead of with VDD. The table
gives the figures of the start-up bench. The 10 us rows come from the whole
sign-off run of section 9, on the extracted core; the 1 us rows from ``make
ramps`` (``signoff sim signoff/bgr.toml startup --corner CORNER --samples 0
--at ramp=1u``, on the extracted core) and the 1 ms rows from ``make
startup-extras`` (on the schematic), both run on 2026-12-25.

============  ======  ===============  ==================
corner        ramp    settle_us (us)   vref_peak_v (V)
============  ======  ===============  ==================
tt            10 us   10.91            0.6011
slow          10 us   10.86            0.6026
fast          10 us   10.99            0.6095
tt            1 us    3.77             0.6053
slow          1 us    4.53             0.6027
fast          1 us    3.54             0.6072
tt            1 ms    563.3            0.6024
slow          1 ms    619.2            0.6038
fast          1 ms    555.0            0.5970
============  ======  ===============  ==================

The settling time of the 1 ms ramp is counted from the start of the ramp,
so Vref settles while the supply passes 1.8 to 2.0 V on its way up, and its
highest value during the ramp stays within a few millivolts of 0.600 V.

3. Error amplifier for offset and margin
========================================

The first cut's first stage (PMOS pair 8/4 um, NMOS mirror load 1/8 um, tail
2.7 uA) gave about 11 mV of Vref spread over mismatch (note 1.8), because an
offset between VA and VB reaches Vref times R3/R1 = 4.5, and the load's
7 mV um of threshold mismatch on 8 um2 came to the input nearly whole. The
stage was resized in steps, each measured with the kit's mismatch on the
amplifier's devices alone (op bench, tt, 27 C; 8 to 12 samples for the first
cut, 20 for the others, on a copy of the netlists with ``mm_ok=0`` on every
other device, before runs/mismatch_groups.py was written):

=======================================================  ==============
first stage                                              sigma of Vref
=======================================================  ==============
first cut: pair 8/4 um, load 1/8 um                      15.3 mV
wide pair alone: 160/4 um in 16 fingers                  2.49 mV
larger load alone: 3/12 um                               2.80 mV
both, as built                                           2.63 mV
=======================================================  ==============

With 20 samples a sigma is known to about 16 %, so the last three rows do
not differ by more than their own uncertainty; either change alone took most
of the offset away, and both were kept, the pair for its gm and the load for
its area.

The wide pair runs in weak inversion, so its gm per current is near its
largest and the load's threshold mismatch refers to the input divided by
gm(pair)/gm(load). The load's W/L went up by the same factor as its current
(twice), which keeps its gate voltage, D1's level and the pair's headroom,
while its area went from 8 to 36 um2. The second stage's NMOS carries twice a
load's current at twice its W/L, so the stage has no systematic offset. The
tail and the second stage both carry four times the bias diode's current,
5.4 uA, within the 40 uA supply row (33.37 uA at tt on the schematic,
33.00 uA on the extracted core in the sign-off run).

The load's gate area is 36 um2, against the 80 um2 that the review's
estimate of a larger load's pole took (finding 17), and the margins below
stay above 62 degrees. The Miller capacitor went from 12 x 12 um to
35 x 35 um (about 1.8 pF) and the zero resistor from 10 kOhm to about
60 kOhm (rppd 0.5 x 116 um). On the schematic, before the supply feed-forward
capacitor of section 5, the error loop's margin read 82.1 to 84.2 degrees;
with it, 69.8, 69.3 and 71.0 degrees at tt, slow and fast (loops bench on
nominal devices, on the schematic, 2026-12-25). Section 9 gives the margins on the extracted core.

The table of the spread by group of devices comes from ``make
mismatch-groups`` (runs/mismatch_groups.py), which sets ``mm_ok=0`` on every
kit device outside the group and runs the op bench through ``signoff sim
runs/mismatch_groups.toml`` with 20 samples at tt, 3.3 V, on the schematic.

=====================================  =======  =========  ==========
group (devices with mismatch)          lines    27 C       125 C
=====================================  =======  =========  ==========
every device                           646      5.67 mV    6.64 mV
every MOS device                       133      2.61 mV    2.55 mV
error amplifier (MOS)                  7        3.11 mV    3.18 mV
mirror (MOS)                           6        1.65 mV    1.46 mV
boosters (MOS, one cell used 3 times)  2        0.020 mV   0.031 mV
bias (MOS)                             4        0.3 uV     0.4 uV
start-up (MOS and replica units)       23       none       none
resistors (rppd)                       109      2.02 mV    2.13 mV
bipolars (npn13G2)                     400      3.29 mV    4.45 mV
=====================================  =======  =========  ==========

"lines" counts the device lines of the leaf netlists that keep their
mismatch. "none" means that all 20 samples gave the same Vref to the
printed digits. The test blocks, unpowered while EN is low, and the four
capacitors, which carry no DC current, left the op bench's figures unchanged
in a first run of the script that took them too, and signoff declines to
measure a row whose samples all agree, so the target leaves them out (they
run when named with ``--groups``). The MOS row comes from a second run with
``--groups mos``: in the first, that group's folder still held files of an
interrupted run and signoff refused it, and the script now clears each
group's folder first. With
20 samples each sigma is known to about 16 %, which covers the MOS row
standing below the amplifier's. The sum of squares of the amplifier, mirror,
resistor and bipolar rows, 5.2 and 6.1 mV, agrees with the row of every
device.

The bipolars now set most of the spread, and more at 125 C. Vref takes the
area error of Q1's 16 units with a gain of (R3/R2 + R3/R1) VT, about
5.1 VT, and the kit draws each unit's area with 10 % sigma, so the average
of 16 gives 2.5 %: 3.3 mV at 27 C and 4.4 mV at 125 C, as measured. Only a
larger Q1, with Q2 and the leak units in proportion, would reduce it; four
times the units would halve it.

The whole mismatch run of the window row (40 samples at tt, slow and fast
and -40, 27 and 125 C) is in section 9. The plan aims at a spread of at most
6 mV (one sigma) at every corner and temperature; at 125 C the group run of
every device (6.64 mV) and the sign-off run of section 9 (6.28 to 6.32 mV)
stand above it, and the item is pending.

4. The step in Vref at 125 C
============================

In the first cut Vref rose by 0.9 to 1.7 mV between 100 and 125 C at every
corner, which took the slow corner's box coefficient to 31.1 ppm/C. The
collector-substrate junction of every npn13G2 unit leaks into the substrate,
and Q2's 128 units on VB leaked eight times more than Q1's 16 on VA. 112 leak
units on VA (collector and base on VA, emitter open, note 1.10) put the
junctions of 128 units on each diode node, and the slow corner went to
24.0 ppm/C.

Probes of the device currents at 100 and 125 C then showed 10.9 nA of
substrate leakage on each diode node at 125 C (1.1 nA at 100 C). The loop
holds VA and VB at their values, so the mirror supplies that current on top
of the branch currents, and the output branch copies it into R3, which has
no such leakage: 10.9 nA times R3 is 1.27 mV, the step. 128 more leak units
with collector and base on VREF (QV) draw the same leakage from the output
node, so R3's current stays the branch current. With both sets of leak units,
the tempco bench on the extracted core gave 13.68, 13.55 and 21.96 ppm/C at
tt, slow and fast (``signoff sim signoff/bgr.toml tempco --samples 0``,
2026-12-25); section 9 gives the figures of the CI run.

5. Supply rejection at 100 kHz
==============================

The first cut's rejection fell at 20 dB a decade from about 100 Hz as the
error loop's gain fell, to 21.8, 22.7 and 20.8 dB at 100 kHz (tt, slow,
fast), against the stretch row's 30 dB. The mirror's gates follow G, so the
rejection above the loop's bandwidth needs G to follow VDD. A capacitor from
VDD to D1, the first stage's mirror node, does that: the supply current into
D1 is mirrored out of O1 and, through the Miller capacitor, moves G with VDD.
Its size sets how far G follows, and the best size cancels the mirror's
source-gate ripple. The attempts, each with the psrr bench at tt on nominal
devices, on the schematic, with the capacitor changed in a copy of the
amplifier's netlist (2026-12-25):

==================  =================
CFF (MIM, um)       psrr at 100 kHz
==================  =================
none                21.8 dB
18 x 18             26.6 dB
21 x 21             29.3 dB
23 x 23             31.9 dB
25 x 25             35.8 dB
27 x 27             39.9 dB
30 x 30             33.9 dB
35 x 35             25.3 dB
43 x 43             18.1 dB
50 x 50             14.0 dB
==================  =================

27 x 27 um sits at the null of the tt curve and was kept. On the schematic
it gave 39.9, 40.2 and 36.0 dB at 100 kHz and 93.1, 86.4 and 80.0 dB at
1 kHz (tt, slow, fast), and the error loop's margin fell from about 83 to
about 70 degrees (section 3), which still leaves 15 degrees over the row.
The start-up settled in 10.84, 10.78 and 10.95 us with peaks of 0.6015,
0.6026 and 0.608 V. Section 9 gives the figures of the CI run.

6. Leak sensitivity
===================

A 1 GOhm resistor from one named net of the core to VSS at a time, at tt and
27 C with the op bench on the schematic (2026-12-25, a copy of the op deck
with the resistor added, not kept in the project), moved Vref by:

===========================  ==============
net                          Vref shift
===========================  ==============
XB (mirror drain, branch B)  +0.392 mV
XO (mirror drain, output)    -0.249 mV
XA (mirror drain, branch A)  -0.143 mV
D1 (amplifier mirror node)   +0.125 mV
O1 and CZ (amplifier)        -0.125 mV
VB                           +0.113 mV
VREF                         -0.071 mV
VA                           -0.041 mV
VPTAT                        +0.007 mV
every other named net        below 1 uV
===========================  ==============

The most sensitive net is XB, where 1 GOhm takes about 2 nA from the branch,
and no net of the design moves Vref by more than 0.4 mV at 1 GOhm. The 66 mV
of ``.option rshunt`` came from the shunts across the inner nodes of the
devices (the 400 bipolar units' thermal and internal nodes among them), which
a leak of the drawn circuit does not reach. The item is closed with these
figures.

7. The drawn core
=================

Three blocks of the core are drawn in Magic by short Tcl scripts
(layout/bgr_qarray.tcl, layout/bgr_rarray.tcl, layout/bgr_mirror.tcl), built
by ``make layout`` into build/gds/. signoff/bgr.toml gives each its layout
key, so every row of that configuration runs on the extracted core, and
each block also has a configuration of its own (kind analog) with DRC, LVS,
extraction and the tempco row.

- bgr_qarray (114.0 x 172.9 um) is a 16 x 24 array of the kit's npn13G2
  cell, read from sg13g2_pr.gds as a read-only cell. Q1's 16 units sit in
  four 2 x 2 quads, mirrored about both axes and ringed by Q2's 128; the 112
  leak units on VA form two rings around them, and the 128 on VREF four rows
  above and four below. The outer units serve as the array's dummies. Each
  unit reaches Metal3 tracks along its row through arrays of Via1 and Via2
  cuts, Metal4 straps over the columns of each net join the tracks, and
  Metal5 bands across the array bring VA, VB, VPTAT and Q1_EMITTER to ports
  on the left edge. Q1's emitters have a port of their own, Q1_EMITTER, on
  metal that touches no tie, and VSS holds the substrate ties alone.
- bgr_rarray (107.8 x 37.7 um) is one row of 109 rppd bars of 0.5 x 10 um,
  placed from a literal map of the row: R1's five bars contiguous at the
  centre, one bar of the parallel pair R3H on each side of it, R3's series
  bars in two groups of 11 beyond them, and R2A and R2B in pairs over the
  outer parts, the right half the left mirrored with A and B exchanged, with
  a dummy at each end. A literal strap table joins the bars: adjacent heads
  by Metal1 pad joins, the others by Metal1 tracks at up to three levels
  above and below the heads, nested so that no link crosses another. Only
  the exits change layer, each on a Metal1 landing with a Via1 array and a
  Metal2 strap to a port at the block's edge. Each string's foot has a port
  of its own (R1_FOOT, R2A_FOOT, R2B_FOOT, R3_FOOT), and the guard ring is
  VSS alone.
- bgr_mirror (22.8 x 36.7 um) holds the three mirror PMOS in one column in
  the order D A B O O B A D (D a dummy), so each branch is centred on the
  column, with the three cascodes, each in its own well with its bulk on its
  source, in a column beside them.

The script of bgr_rarray prints each string's centroid weighted by
resistance (a bar of R3H weighs a quarter of a series bar, because a
gradient moves the pair's R/2 by half the mean change of its bars), and
stops without a GDS where one lies more than 0.1 um from the centre, or
where a strap of its table leaves its own string's bars or crosses another
track. The printed centroids are 0, -0.050, +0.050 and 0 um for R1, R2A, R2B
and R3; R2A and R2B cannot meet exactly, because each ends in a single bar.

The feet of the four strings and Q1's emitters meet VSS at one star point,
completed one level up in spice/bgr_core.spice (the subcircuit bgr_star)
until the core's top level is drawn. Each reaches it on a strap of its own,
simulated as the kit's metal resistance (Rparasitic, with its 3.53e-3/K)
at the value that section 15 budgets, and the guard ring and the ties join
the star at that point. Q1's emitter strap and R1's foot strap are equal, so
the pair stays a Kelvin connection: the drop between Q1's emitters and R1's
foot is their own current times their own strap. LVS of each block now sees
the star's arms as ports of their own, so a Q1 unit left off its emitter
bus, a short between that bus and the ties, or a foot landed on the ring
fails it. The joints at the star itself lie one level up, where no LVS
reaches until the core's top level is drawn.

layout/rule_margins.py measures two of the kit's rules on each GDS with
KLayout's Python module and prints each as a margin (``make margins``, part
of the CI test command): the largest distance from an N+ area outside a
well to a substrate tie (LU.b, 20 um), and the space beside wide lines on
Metal1 to Metal5 and TopMetal2. The kit's deck inside ``signoff run`` stays
the gate.

The figures of ``make margins`` on the GDS of ``make layout`` on commit
f635b6e (2026-12-26), in um; a dash means that the block has no such
shape:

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
TopMetal2                   -           -           -
==========================  ==========  ==========  ==========

The smallest margin, 0.020 um on Metal2 in bgr_qarray, is the space of
0.26 um between each unit's collector stub and the cell's wide emitter
plate, against the 0.24 um that the rule asks. Two differences from the
kit's deck, read in the deck's source and noted in the script: the deck's
space check beside wide lines uses a separation check with shielding that
takes the wide part's own edges as shields, so two wide lines facing each
other are not measured, and its LU.b check flags only an N+ area that lies
wholly beyond 20 um of every tie, where the rule's text reads from the
farthest point. The script measures both as the rule's text reads. Both are
findings about the kit's deck, outside the project, and stand in the
pending list.

Only the three blocks are drawn. The core's top level, the wiring between
them and the other leaves (VA, VB, VPTAT and VREF between the arrays, the
mirror and the amplifier, G and GM from the amplifier to the mirror, the
bias and the start-up, and the mirror's drains and cascode gates to the
boosters), is not. spice/bgr_core.spice gives those nets estimated wire
loads of 5 to 30 fF (cparasitic), the estimates of the first floorplan,
beside the extracted capacitance inside the blocks, and the star's straps
their budgeted resistance. This stands in the pending list until the core's
top level is drawn.

The planted layout fault tests/faults/qarray_emitter_to_va.patch takes the
emitter vias of one Q2 unit (row 8, column 7) away and straps its emitter up
to the VA band, in a copy of layout/bgr_qarray.tcl, and the LVS item of
signoff/bgr_qarray.toml must fail on it.

8. Runs outside CI
==================

The runs below are make targets that CI does not reach; their
configurations lie in runs/, outside signoff/, and are run on the schematic
(every leaf as transistors). Each was run once on 2026-12-25 with
``RUN_JOBS=4``, on the circuit of this version.

8.1 Crossings
-------------

``make crossings`` runs the op, startup and loops benches through ``signoff
sim runs/crossings.toml`` at nine crossings of supply, temperature and
process, then the op bench with 40 mismatch samples at the four sf and fs
crossings. The corners: slow_hot (ss, 2.97 V, 125 C, wcs passives),
fast_cold (ff, 3.63 V, -40 C, bcs), fast_low_hot (ff, 2.97 V, 125 C, bcs),
ss_bcs and ff_wcs (3.3 V, 27 C, transistors of one corner against passives
of the other), and sf and fs at 2.97 V and -40 C and at 3.63 V and 125 C.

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
fs_high_hot   0.5993    32.63     11.15        0.6133    74.0 (1)  none (2)
============  ========  ========  ===========  ========  ========  =========

Phase margins are in degrees; the boosting loops gave 85.4 to 86.8 degrees
at every crossing. The loops figures come from a second run of the loops
bench alone (``signoff sim runs/crossings.toml loops --corner ... --samples
0 --out build/sim/crossings_loops``, 2026-12-25), after the bench was mended
(note 1.15): in the first run the bench found no operating point at
slow_hot and fs_high_hot. In the second run, fs_high_hot (fs, 3.63 V, 125 C)
still found no operating point for the three runs with the buffer on, so
signoff gives that corner no loops figure, and the item stands in the
pending list:

(1) read from the four runs that did converge (error loop and boosters,
    74.0 and 86.3 degrees) with the functions of benches/measure.py, not by
    signoff;
(2) no operating point; the transient from the supply ramp shows the working
    state with the buffer on, and at slow_hot, where the bench converged,
    the buffer's margin is 74.2 degrees.

With 40 mismatch samples the op bench gave:

=============  ==================  ==============
corner         Vref range (V)      sigma of Vref
=============  ==================  ==============
sf_low_cold    0.5888 - 0.6080     4.78 mV
sf_high_hot    0.5838 - 0.6100     6.33 mV
fs_low_cold    0.5887 - 0.6081     4.81 mV
fs_high_hot    0.5837 - 0.6101     6.37 mV
=============  ==================  ==============

Every sample holds the window, the worst 0.5837 V at fs_high_hot, 13.7 mV
inside it.

8.2 Process and mismatch together
---------------------------------

``make process-mc`` runs benches/process_mc.sp in plain ngspice 40 times
with the seeds 1 to 40 (runs/process_mc.py), because signoff's corners do
not reach the kit's statistical sections. Each run draws process once and
mismatch per device at 2.97 V and -40 C, and starts from a 10 us supply
ramp. All 40 settled and held the window: Vref 0.5906 to 0.6079 V (mean
0.6003 V, sigma 4.21 mV), settling 10.60 to 10.75 us, peak at most
0.6080 V.

That the process draw acts was checked once (2026-12-25) with a scratch copy
of the deck in build/, not kept, in which the mismatch libraries were left
out: seeds 1, 2 and 3 gave 0.6004, 0.5992 and 0.6010 V, so process alone
moves Vref by about a millivolt, and seed 1 with mismatch as well gave
0.5951 V.

8.3 Start-up from the low-current state, 1 ms ramp, selects at half supply
--------------------------------------------------------------------------

``make startup-extras`` runs three benches through ``signoff sim
runs/startup_extras.toml``.

- startup_low, 40 mismatch samples at slow: the operating point is solved
  with G held 0.8 V below the supply (an initial condition, at which VA
  starts near 4.5 mV), then G is released. Every sample reached its working
  state, in 1.19 to 5.26 us, with a peak of 0.5911 to 0.6169 V. The bench
  shunts every node with 1 TOhm (``.option rshunt``), without which that
  operating point fails on a singular matrix.
- startup with a 1 ms supply ramp at tt, slow and fast: section 2.
- select_mid at tt, SEL1 and SEL0 at half the supply and EN low: 33.37 uA
  and Vref 0.6006 V, against 33.37 uA with the pins low (note 1.13).
- select_mid at tt with EN at half the supply as well (``--at en_half=1``,
  out to build/sim/select_mid_en): 241 uA, against the 40 uA row, with Vref
  still 0.6006 V. EN's input inverters conduct from rail to rail when EN
  stands between the rails (note 1.16). An open EN reads low through its
  weak pull-down once it has settled, so this is the case of a tester that
  leaves EN floating near mid-supply. It stands in the pending list.

9. The sign-off run
===================

The figures below come from the clean-clone run of ``.ci/run`` on commit
d10e24c (2026-12-26), the first with the redrawn arrays, the ground star
and the restored wire loads, in which ``signoff run signoff/bgr.toml``
simulated the bipolar array, the resistor array and the mirror from their
extracted layouts and the other leaves from their schematics. The README
gives every row with its room.

Vref over mismatch (40 samples at each corner and temperature):

======  =======  ==================  ==============
corner  temp     Vref range (V)      sigma of Vref
======  =======  ==================  ==============
tt      -40 C    0.5945 - 0.6120     4.71 mV
tt      27 C     0.5935 - 0.6138     5.30 mV
tt      125 C    0.5900 - 0.6158     6.30 mV
slow    -40 C    0.5970 - 0.6145     4.73 mV
slow    27 C     0.5967 - 0.6170     5.32 mV
slow    125 C    0.5943 - 0.6201     6.32 mV
fast    -40 C    0.5930 - 0.6105     4.69 mV
fast    27 C     0.5915 - 0.6118     5.28 mV
fast    125 C    0.5874 - 0.6132     6.28 mV
======  =======  ==================  ==============

Every run holds the window, the nearest 9.9 mV from its upper edge (slow,
125 C) and 17.4 mV from its lower edge (fast, 125 C). The spread is 4.7 to
6.3 mV, against 4.1 to 5.8 mV in the runs of the first drawing (run ee2f6ef
and its repeats). The redrawn arrays' extracted netlists list their devices
in another order, so the same seeds draw other values for each device, and
40 samples estimate a sigma to about 11 %. The group runs of section 3 (20
samples) gave 5.67 mV at 27 C and 6.64 mV at 125 C with every device, so the
spread at 125 C is above the plan's aim of 6 mV in this run and in those,
and the item stands in the pending list. The nominal Vref is 0.6006, 0.6026
and 0.5966 V at tt, slow and fast.

The box coefficient from -40 to 125 C is 13.66, 13.55 and 21.93 ppm/C at tt,
slow and fast; the supply rejection is 90.5, 88.4 and 79.5 dB at 1 kHz and
38.9, 39.5 and 35.4 dB at 100 kHz. The error loop has 64.6, 63.0 and 66.9
degrees at tt, slow and fast on the extracted core with the wire loads of
section 7, against 65.5, 64.2 and 67.7 degrees without them in run ee2f6ef
and 69.8, 69.3 and 71.0 degrees on the schematic; the boosters have 84.6 to
85.8 degrees and the buffer 66.2 to 79.6 degrees.


10. The model of Vref
=====================

The model (model/vref_model.py) solves the core's three branch equations at
each temperature. Branch A carries VA/R2A, the Q1 group and the leak of VA,
branch B carries mirror_b times that current split into VB/R2B, the Q2 group
on R1 and the leak of VB, and VA - VB is the amplifier's offset. The output
branch carries mirror_out times branch A's current, less the leak of VREF,
into R3. With ideal diodes at 1:8, equal strings, no leak, unit ratios and
no offset, this is exactly Vref = (R3/R2) (VBE1 + (R2/R1) NF VT ln 8), which
a unit test holds.

The model bench (model/bench.py, the ``model`` bench of signoff/bgr.toml)
takes every parameter from block simulations at the corner of the run:

=====================  ==========================================================
parameter              block simulation
=====================  ==========================================================
NF and IS of Q1, Q2    bgr_qarray with forced currents of 0.2 to 6 uA, VPTAT held
                       at ground, fitted within a factor of 2 of the loop's current
leak of each node      bgr_qarray, the 128 open-emitter units on VREF, 0.05 to 0.9 V
R1, R2A, R2B, R3       bgr_rarray with forced node voltages
mirror_b, mirror_out   bgr_mirror with its three boosters and bgr_bias, VA, VB and
                       VREF held at the model's voltages, gate swept
offset                 bgr_erramp at the mirror's gate voltage and its bias, input
                       difference swept over +-50 mV in 100 uV steps, then over
                       +-400 uV about that crossing in 1 uV steps
=====================  ==========================================================

The bench then runs the tempco deck itself on the whole IP and prints the
largest difference. On nominal devices the model agrees within 3.2, 3.1 and
3.9 uV at tt, slow and fast (``signoff sim signoff/bgr.toml model --corner
tt,slow,fast`` on the extracted core, 2026-12-25, working tree on commit
0072217), within 3.1, 3.4 and 4.3 uV, each worst at 125 C, in the
clean-clone run of commit ee2f6ef, and within 3.2, 3.4 and 4.5 uV in run
bad896e, whose tempco deck stops at 25 us instead of 30 us. Without the amplifier's systematic offset (-3.6 to -7.8 uV over
the three corners) the difference was 23 to 40 uV, so that term is the
largest of the error terms on nominal devices. The mirror ratios came out as
1 to nine digits, because the three branches share one booster design at the
same drain voltage. The model's own Vref at 27 C is a row of the project's
(model_vref), so that a fault in a drawn block shows in the model's
prediction as well as in the transistors' figures. That row takes its figure
from the prediction bench (``model/bench.py prediction``), which runs the
block decks alone and skips the whole-IP tempco deck, so that the R1 fault
reruns only the block decks.

Records too long for CI come from ``make model-records`` (model/records.py),
which reads a sign-off run folder and the noise run. The bipolar spread from
the kit's 10 % area sigma of each unit, through the model's sensitivities to
the IS of each group, is 3.71 mV at 27 C and 5.01 mV at 125 C, against
3.29 and 4.45 mV from the bipolar group run of section 3 (20 samples, about
16 % uncertainty). The root sum of the squares of the group runs is 5.22 and
6.05 mV, against 5.30 and 6.30 mV over the 40 samples of the sign-off run at
tt (4.72 and 5.73 mV in run ee2f6ef, on the first drawing). These figures
come from ``make model-records`` on the folder of the clean-clone run of
commit d10e24c (2026-12-26); the model's own figures are those of run
ee2f6ef to the printed digits.

11. Output noise, an estimate from .noise
=========================================

``make noise`` runs benches/noise.sp through ``signoff sim runs/noise.toml``
at tt, 3.3 V and 27 C with the core extracted. The operating point is the
working one (Vref 0.600623 V), reached by Newton iteration from the guesses.
The run on a clean clone of commit d10e24c (2026-12-26), the redrawn core,
gave the densities below, which are estimates from .noise; the runs of
2026-12-25 on commits 0072217 and ee2f6ef, on the first drawing, gave the
same to the printed digits but 225.7 nV/sqrt(Hz) at 100 kHz and 84.05 uV rms.

==========================  ==================
frequency or band           Vref noise
==========================  ==================
10 Hz                       6068 nV/sqrt(Hz)
1 kHz                       509.5 nV/sqrt(Hz)
100 kHz                     225.6 nV/sqrt(Hz)
10 Hz to 100 kHz            84.04 uV rms
==========================  ==================

MOS flicker noise makes 80 % of the power at 1 kHz. Over the band the error
amplifier gives 40 % of the power, the mirror 31 %, the resistor array 21 %
and the bipolar array 8 %. Every rppd device has a noise source, and their
share is 21.2 % of the integrated power, almost all of it thermal. At 1 kHz
the rppd devices give 127.6 nV/sqrt(Hz), against 122.3 nV/sqrt(Hz) from the
model's small-signal equations of the thermal noise of R1, R2A, R2B and R3
(``make model-records``). ngspice's own per-device total is wrong for the
OSDI devices, so the bench sums each device's sources and requires them to
add up to the total within 1 %.

12. Test-control logic and its flow
===================================

rtl/bgr_testctl.sv holds the decoder's truth table, with S_GND on and the
buffer off while EN is low, as in the transistor decoder. The Icarus bench
(benches/logic_tb.sv) checks every pair of the eight pin states in every
order of pin changes, each state in between against the table and against
at most one switch on, and 16 reset cases with EN low and each select at x,
z, 0 and 1, 400 checks in all. The stock flow (flow/run.py) places and
routes the RTL on the kit's 1.2 V cells in a 95 um die, the smallest for
which the platform's power grid built, and then OpenSTA times the routed
block at the slow and fast Liberty corners with a 5 % derate against a 20 ns
virtual clock with 40 % of it at each side. Both corners read the one
parasitics file that the kit's extraction rules give. The flow takes about
42 s. Its figures are in the README.

13. Planted faults
==================

Each fault is a patch in tests/faults/ that ``signoff run`` applies to a copy
of the project, with the row that must then fail.

================================  ======================  ========================================
fault                             row or check            effect
================================  ======================  ========================================
Q2 emitter strapped to VA         LVS of bgr_qarray       one unit in the wrong branch
R1's foot one bar short           model_vref              model's Vref 0.7716 to 0.7768 V
booster B senses XA               boost_gain_b            loop gain of booster B -54.4 dB at tt
VBE and VREF codes swapped        logic_bench             96 failures
================================  ======================  ========================================

The booster fault left Vref at 0.6006225 V and the supply current at
33.00 uA at tt, the same to every printed digit, because booster B then
copies booster A's gate voltage and branch B sits at the same drain voltage
anyway. Only the loop probe shows that branch B is no longer regulated, so
that fault is aimed at the booster's loop gain (note 1.17). The R1 fault moves the model's
prediction, not its agreement, because the model reads R1 from the drawn
array. The R1 fault of the redrawn array lands R1_FOOT's exit on bar +1,
whose bottom head shares a pad join with bar 0, so three of R1's five units
stay in the path. The booster and logic figures above are from ``signoff
sim`` on a patched copy at tt on 2026-12-25, and the R1 fault's from the
fault check of ``signoff run signoff/bgr.toml --only faults`` on commit
f635b6e (tt, slow and fast); the sign-off run's own fault check is in the
README. Since run bad896e the booster fault runs the boost bench, which
reads each booster's gain at 100 Hz from one operating point, and the R1
fault the prediction bench, instead of the loops bench and the model bench
with its tempco deck.


14. Run time of the sign-off
============================

The clean-clone run of 1b192fa took 3139 s on eight cores. The benches were
changed as in the table below, and each change was checked against that
run (note 1.18).

============  ===============================  ===============================
bench         1b192fa                          now
============  ===============================  ===============================
op            Sparse, 50 ns step, 40 us        KLU, 50 ns step, 20 us
startup       Sparse, 20 ns step, 60 us        KLU, 20 ns step, 30 us
testmode      Sparse, 20 ns cap, codes 10 us   KLU, 20 ns cap, codes 7 us
              apart, 42 us                     apart, 33 us
tempco        Sparse, 100 ns step, 30 us       KLU, 100 ns step, 25 us
loops         seven ramps and operating        four ramps at 100 ns and four
              points, ramps at 50 ns           operating points, one for each
                                               state of the test pins
psrr          ramp at 50 ns                    ramp at 100 ns
boost         none                             one ramp at 100 ns, one
                                               operating point
prediction    none                             the model's block decks
============  ===============================  ===============================

In the 39 op runs of 1b192fa named below, Vref stands within 0.61 uV of its
value at 40 us from 18 us on, and the pad error within 1 uV of its final
value 5 us after each code's edge, which set the new stop times. The ac benches keep
Sparse 1.3 for their operating point, and their ramp only supplies the
guesses, from which Newton iteration reaches the same point.

The same points were then run with the old benches on commit 1b192fa
(``signoff sim signoff/bgr.toml op startup testmode tempco loops psrr
--corner tt,slow,fast --samples 4``, 2026-12-26) and compared with the
clean-clone run of commit 973b2a3, point by point, by a scratch script that
was not kept. That run of the old benches was stopped once the nominal loops
and psrr runs had ended, so those two benches are compared at the three
corners alone. The largest difference of each figure, against the tolerance
that the comparison was held to, is given below.

=================================  ======  ===============  ==============
figure                             points  largest change   tolerance
=================================  ======  ===============  ==============
op.vref_v                          39      0.5 uV           0.1 mV
op.idd_ua                          39      0.38 nA
startup.settle_us                  15      0.00002 us       0.2 us
startup.vref_peak_v                15      0                0.1 mV
tempco.tc_ppm                      3       0.0014 ppm/C     0.2 ppm/C
testmode.err_*_mv                  12      0.063 uV         0.05 mV
loops.pm_*_deg, gain_*_db          3       none printed     0.5 deg
psrr.psrr_1k_db, psrr_100k_db      3       none printed
=================================  ======  ===============  ==============

The 39 op points are the three nominal runs and samples 1 to 4 at each
corner and temperature of the window row; the 15 start-up points the
nominal runs and samples 1 to 4 at each corner; the 12 test-mode points
samples 1 to 4 at each corner. The boost bench gave each booster's gain of
the loops bench to seven digits at every corner (47.97193, 47.98727 and
47.97811 dB at slow), and the prediction bench the model bench's own
vref_v. Over all samples, every row's worst figure in run 973b2a3 is that of
run ee2f6ef at the same corner, temperature and sample, to the printed
digits; model_agreement moved from 4.3 to 4.5 uV.

The clean-clone runs took 1021 s (bad896e), 1092 s (70794bf) and 1097 s
(ef330d4), with the drawn blocks' configurations beside bgr.toml at normal
priority, and 977 s (973b2a3) with them at the lowest priority, which
leaves bgr.toml every core it can use. The clean-clone run of the redrawn
core, d10e24c, took 1025 s, and the README gives each configuration and
each bench of it. Its longest single runs are the loops bench at fast
(512 s, 405 s in run 973b2a3), in which every operating point and ac
analysis needs gmin stepping at 125 C, and the boost bench at fast (146 s),
which signoff starts after the other rows' runs and runs again for the
booster fault.


15. Wiring of the drawn blocks
==============================

Extraction is capacitance only (section 7), so no sign-off run holds the
resistance of the drawn wiring. The table below gives every path that
carries DC current in the three drawn blocks, with its resistance from the
drawn GDS and its error on Vref from a simulation with that resistance
added. The sum stays below the plan's budget of 0.2 mV and 1 ppm/C (the
plan, section 7).

15.1 Method
-----------

layout/wiring.py (``make wiring``) reads each block's GDS, takes the metal
and via shapes that a path's terminals reach, and turns them into a
resistor network with KLayout's R extractor, using the sheet and via
resistances of the kit's typical interconnect table (sg13g2_typ.itf: Metal1
0.110 Ohm/sq, Metal2 to Metal5 0.088 Ohm/sq, 9 Ohm a Via1 to Via4 cut). The
network is reduced to the terminals, and a path's resistance is the mean
drop from its port to its device terminals per ampere, each terminal taking
an equal share. The terminals are the rppd heads' contacts (the poly
contact belongs to the kit's rppd device), the npn13G2 cell's emitter plate
and collector strip, the mirror PMOS sources' contacts and the ports' pins.
A string's wiring is the sum over the metal pieces that join its bars in
turn, traced through the drawing from its port to its foot, and the trace
must pass every bar that the script's map gives the string, once. The
extractor counts squares along each piece, which reads high at bends:
triangulated at 0.01 um2, the strings of bgr_rarray read 1.557, 15.77,
16.35 and 6.51 Ohm against the 1.706, 24.79, 23.79 and 7.474 Ohm of the
table, so the table's figures for the resistor array are upper ones.

The error of each path comes from runs/wiring_check.py, a command bench of
runs/wiring.toml (``make wiring-check``, outside CI). It runs the tempco deck
on copies of the extracted netlists of signoff's own extraction at tt and
fast, with the kit's metal resistance (Rparasitic, 3.53e-3/K) added where
each path's current flows: in series with the block's port for the strings
and the arrays' buses, and between the VDD rail and the mirror PMOS of each
branch. The baseline leaves out the block paths and the star's straps, each
row adds one path alone, "star" adds the straps as the sign-off simulates
them, and "every" adds everything. A row's error is its change of Vref at
27 C, and its slope the change of Vref from -40 to 125 C over 165 K, in
ppm/C of the baseline's Vref. Two measures keep the runs numerically sound.
The copies give the extracted npn13G2 units back the schematic's selft=0
(note 1.14), because with the first drawing's ring resistances added a leak
unit's thermal node went to NaN at 27 C. A run that still stops on a time
step too small is run once more at half the tempco deck's step: at fast in
the check before the redraw, one row ran again at 50 ns and gave -12.29 uV
for its 1.1 Ohm, as the other 1.1 Ohm row gave at 100 ns.

The currents are the model's at tt (section 10): 2.11 uA in Q1, Q2 and R1,
3.01 uA in each R2 and 5.12 uA in R3 and in each mirror branch at 27 C.

15.2 The wiring table
---------------------

The table gives the paths of the drawing of commit f635b6e, with the errors
of ``make wiring-check`` at tt on commit bd70f65 (2026-12-26), whose drawing
is the same; a run on the working tree of f635b6e gave the same figures to
every printed digit. The star's straps are not drawn yet: their resistances
are the budget that the core's top level must draw within, and
spice/bgr_core.spice simulates them in every run of the sign-off.

=====================================  ================================================  ========  ========  =========  =============
block and path                         wiring                                            R (Ohm)   current   Vref (uV)  slope (ppm/C)
=====================================  ================================================  ========  ========  =========  =============
bgr_rarray, R1 (VPTAT to R1_FOOT)      4 Metal1 pad joins; 70-cut exits to Metal2        1.706     2.11 uA   -17.19     -0.207
bgr_rarray, R2A (VA to R2A_FOOT)       21 pad joins; 16 Metal1 links 2.5 um; crossing    24.79     3.01 uA   +24.59     +0.025
                                       link 5.25 um; 104- and 212-cut exits
bgr_rarray, R2B (VB to R2B_FOOT)       21 pad joins; 16 Metal1 links 2.5 um; crossing    23.79     3.01 uA   -64.86     -0.066
                                       link 3.0 um; 212- and 104-cut exits
bgr_rarray, R3 (VREF to R3_FOOT)       20 pad joins; Metal1 link 2.0 um, 17.6 um; R3H    7.474     5.12 uA   +38.23     +0.213
                                       links 2.5 um; 260- and 221-cut exits
bgr_qarray, VA to Q1 collectors        4 Via1, 20 Via2, 25 Via3 a unit; Metal4 straps    0.413     2.11 uA   +4.67      +0.057
                                       2.8 um; Metal5 band 27.6 um
bgr_qarray, Q1 emitters to Q1_EMITTER  cell's 8 Via1, 16 Via2, 15 Via3 a unit; Metal4    0.389     2.11 uA   +4.39      +0.053
                                       straps 2.8 um; Metal5 band 27.6 um
bgr_qarray, VB to Q2 collectors        as VA a unit; Metal4 straps 2.0 um in 8 columns;  0.266     2.11 uA   -2.67      -0.032
                                       Metal5 band 13.4 um
bgr_qarray, Q2 emitters to VPTAT       as Q1's emitters a unit; Metal4 straps 2.0 um;    0.292     2.11 uA   -2.95      -0.035
                                       Metal5 band 13.4 um
bgr_mirror, VDD to A sources           Metal1 source rail 0.8 um                         1.545     5.12 uA   -7.44      -0.019
bgr_mirror, VDD to B sources           Metal1 source rail 0.8 um                         1.861     5.12 uA   +24.60     +0.061
bgr_mirror, VDD to O sources           Metal1 source rail 0.8 um                         2.177     5.12 uA   -18.31     -0.045
star, R1_FOOT strap                    top level, budget                                 0.5       2.11 uA   -5.05      -0.061
star, Q1_EMITTER strap                 top level, budget, equal to R1's                  0.5       2.11 uA   +5.64      +0.068
star, R3_FOOT strap                    top level, budget                                 0.5       5.12 uA   +2.56      +0.014
star, R2A_FOOT strap                   top level, budget                                 2         3.01 uA   +1.99      +0.002
star, R2B_FOOT strap                   top level, budget                                 2         3.01 uA   -5.46      -0.006
sum of the rows                                                                                              -17.26     +0.021
every path together                                                                                          -17.23     +0.021
=====================================  ================================================  ========  ========  =========  =============

At fast the rows sum to -18.88 uV and +0.026 ppm/C, and every path together
gives -18.91 uV and +0.026 ppm/C. The box coefficient of the same runs moves
from 13.669 to 13.641 ppm/C at tt and from 21.946 to 21.915 ppm/C at fast.
The rows add up to the run with every path within 0.04 uV, so each path acts
alone. Only differences between the strings move Vref much: R2B's wiring is
the largest row, and R1's and R3's rows have opposite slopes. The mirror's
rail gives each branch its source drop, and the three rows, each some
microvolts, sum to -1.2 uV, because a drop common to the three branches
does not move Vref. The straps as the sign-off simulates them ("star") move
Vref by -0.30 uV and its slope by +0.018 ppm/C at tt, and the box
coefficient from 13.669 to 13.655 ppm/C: that is the change that the
redrawn core brings to the sign-off's own figures, beside the wire loads of
section 7, which move no DC figure.

15.3 The first drawing against the redraw
-----------------------------------------

In the first drawing the four strings returned through the guard ring, a
loop of 0.16 um Metal1 241 um round, and R1 and R3 were linked by single
vias and 0.2 um Metal2 (note 1.19). The table below gives the check of that
drawing's hand table (the resistances of this section's earlier version, on
commit 4e64479) and of its resistances from its GDS by layout/wiring.py (on
commit f1d5d69), both with ``make wiring-check`` on 2026-12-26, beside the
redraw.

=================================  ==========  ============  ==========  ============  ========
run                                tt (uV)     tt (ppm/C)    fast (uV)   fast (ppm/C)  tc at tt
=================================  ==========  ============  ==========  ============  ========
first drawing, hand table          -1717.7     -15.31        -1898.0     -16.97        25.55
first drawing, from its GDS        -1779.7     -15.48        -1966.3     -17.15        25.68
redraw, every path with the star   -17.23      +0.021        -18.91      +0.026        13.64
=================================  ==========  ============  ==========  ============  ========

The hand table had given -1.74 mV and -13.9 ppm/C by its linearised
sensitivities and an assumed 3.0e-3/K; the check of the same resistances
with the kit's 3.53e-3/K gave -1.72 mV and -15.3 ppm/C, and its rows summed
to -1720.9 uV against -1717.7 uV together. The GDS of the first drawing
gave the hand figures within 1 % for R1 (125.2 Ohm), R3 (299.6 Ohm) and the
ring, but 114 Ohm for each R2 string, whose Metal1 tracks were 0.2 um wide
and not 0.46 um, and 4.46, 3.04, 2.19 and 2.16 Ohm for Q1's collectors,
Q1's emitters, Q2's collectors and Q2's emitters, against 3.1, 3.2, 1.1 and
1.1 Ohm by hand, because the array's right-hand column buses reached its
pins only through the row buses. The redraw takes the sum at tt from
-1.72 mV to -0.017 mV, the largest row from -1.90 mV (the ring) to
-0.065 mV (R2B's wiring), and the box coefficient's rise from 11.9 ppm/C to
below 0.03 ppm/C.
