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
starts at zero, copy the settled voltages of 43 named nodes (the main nodes,
the buffer's inner nodes and the test decoder's outputs) into parameters,
guess the 102 inner nodes of the resistor strings at their share of the
string's top node (``benches/guesses.inc``, typed out by
``benches/guesses.py``), and only then ask for the operating point at the
full supply, by Newton iteration from those guesses with ngspice's fallbacks
behind it. Each bench writes the operating point's Vref down, and the
measurement refuses a run outside 0.5 to 0.7 V.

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
below about VA + |VT| for the PMOS pair to stay saturated, which at 125 C is
by estimate near 1.1 V. The first stage was then resized as section 3
describes, and the row is met.

1.9 Figures from a core that never started
------------------------------------------

The start-up measurement took its final value from the run's own end, and
the test-mode measurement compared the pad with the selected node. A core
left in its zero state would have given a settling time near zero and pad
errors near zero, and both rows would have passed. Both measurements now
refuse a run whose Vref lies outside 0.5 to 0.7 V (at the end of the
start-up run, and at each test-mode sample), with unit tests on a dead core.

2. Start-up ramps
=================

The start-up bench records the highest Vref that the ADC input sees during
power-up (``vref_peak_v``), and its measurement refuses a run in which Vref
passes 1.2 V, the ADC's own supply, so the start-up rows fail on such a run.
The configuration also holds a goal on the figure, which signoff cannot
read, because its goals see only the rows' figures; it stands in the pending
list. The start-up pull-down on G is a 0.45/10 um
device that sinks a few microamperes, so it never drives the mirror gates
hard to ground, and Vref rises with the loop instead of with VDD. The table
gives the figures of the start-up bench. The 10 us rows come from the whole
``signoff run signoff/bgr.toml`` of 2026-12-25 and the 1 us rows from
``signoff sim signoff/bgr.toml startup --corner CORNER --samples 0 --at
ramp=1u`` (what ``make ramps`` runs) of the same day, both on the schematic.

============  ======  ===============  ==================
corner        ramp    settle_us (us)   vref_peak_v (V)
============  ======  ===============  ==================
tt            10 us   10.56            0.636
slow          10 us   10.54            0.635
fast          10 us   10.60            0.644
tt            1 us    1.73             0.601
slow          1 us    2.13             0.603
fast          1 us    1.73             0.643
============  ======  ===============  ==================

A ramp of 1 ms has not been run.
