==========================================
0.6 V Reference Design Review
==========================================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who read only the
requirements and the plan, and who worked each case through at its worst
corner. Their findings are given in the table below with the state of the
design. A row named in the last column runs in CI through ``signoff run
signoff/bgr.toml`` on the extracted core unless the column says otherwise;
section 9 of the design notes gives the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One Q1 against eight Q2 instances gives sigma(VBE1 - VBE2) of 3.7 mV
       at 125 C, because the kit draws each instance's area with 10 %
       sigma. All 40 samples stay in the 5 % window with about 2 %
       probability.
     - high
     - Q1 of 16 and Q2 of 128 separate npn13G2 instances with Nx = 1, as
       instance arrays in bgr_qarray.
     - vref_window (40 samples, three corners, three temperatures), met
       after the error amplifier's rework (row 12). The spread by group is
       in section 3 of the design notes. The model's bipolar spread from
       the kit's 10 % per unit is 3.71 mV at 27 C (design notes, section
       10).
   * - 2
     - A start-up released at a fixed VA leaves a sample with +3 mV offset at
       -40 C stuck near VA = 0.5 V with Vref near 0.25 V.
     - high
     - bgr_startup compares VA with a replica of 16 npn13G2 units at about
       a tenth of the Q1 current and pulls G down until VA passes it.
     - startup_mismatch (40 samples, slow), vref_window; the start from the
       low-current state with 40 samples at slow, ``make startup-extras``
       outside CI (design notes, section 8).
   * - 3
     - A settling time measured against the run's own end value passes a
       sample that settles at 0.25 V.
     - medium
     - The op bench is a transient from a 10 us supply ramp, never a bare
       operating point, and the window rows judge its end value.
     - vref_window, startup_mismatch.
   * - 4
     - With G held by the Miller loop, supply ripple reaches Vref as the
       mirror's source-gate voltage. At 0.25 to 0.4 V of overdrive the
       rejection is 46 to 50 dB.
     - medium
     - Mirror PMOS of 4/12 um at VSG = 1.74 V, with 2 Id/gm of 1.1 V and
       gm R3 of about 1.1 at tt. Booster capacitors return to VDD.
     - psrr_1k at every corner, pm_error.
   * - 5
     - R2/R1 from a textbook VBE slope gives Vref near 0.58 V and about
       200 ppm/C with the kit's card.
     - medium
     - R1, R2 and R3 from one rppd unit, sized from the card's VBE at the
       array's unit currents. Vref is 0.6006 V at tt in the sign-off run.
     - tempco, vref_corners.
   * - 6
     - A model that leaves out NF = 1.018 and the real diode currents misses
       by 4.3 to 4.9 mV against a 2 mV limit.
     - medium
     - The model fits NF and IS of each diode group from bgr_qarray at the
       currents that the loop sets, at every temperature and corner
       (design notes, section 10).
     - model_agreement, met within 0.004 mV.
   * - 7
     - The 128 units of Q2 load VB far more than the 16 of Q1 load VA, and
       above the node poles the feedback through VA can dominate.
     - medium
     - No balancing capacitor, because the loop-gain probe shows the margin
       without one (section 4). The probe keeps both sides' loading, and
       the leak units of row 13 put 128 units' junctions on each diode node.
     - pm_error at every corner, on the extracted core.
   * - 8
     - 364 op runs of 5 s and 120 test-mode runs of 20 s take 42 minutes on
       two cores.
     - medium
     - Op and startup runs of about 3 s of simulation and test-mode runs of
       about 6 s, saving only the nodes a figure needs.
     - Wall time of the CI run, recorded in the README: 977 s on eight
       cores in run 973b2a3 (row 32).
   * - 9
     - An open select pin floats near mid-supply and an hv inverter on it
       draws about 20 uA.
     - low
     - Weak pull-downs of four series 0.3/150 um NMOS on EN, SEL1 and SEL0
       inside bgr_testdec. The first run with the selects at VDD/2 drew
       119.5 uA; the select inverters are now gated by EN (design notes,
       note 1.13).
     - Supply current with the selects at VDD/2, ``make startup-extras``
       outside CI (design notes, section 8): 33.37 uA with EN low. With EN
       at VDD/2 as well the IP draws 241 uA; that case is pending.
   * - 10
     - A PTAT reading taken as the difference of two codes doubles the
       buffer error.
     - low
     - The PTAT code reads VPTAT, which is referred to VSS (about 55 mV at
       27 C).
     - pad_ptat.
   * - 11
     - With its bulk at VDD the cascode's threshold rises by about 0.35 V, so
       Y sits near 0.3 to 0.5 V at 2.97 V and -40 C.
     - low
     - Every cascode of bgr_mirror has its bulk tied to its own source (its
       own well), which keeps Y higher (1.29 V at tt) and the booster's load
       saturated.
     - pm_boost_a, pm_boost_b, pm_boost_out, vref_window at slow.

2. Second reading of the plan
=============================

A second reading of the plan, before the first cut was measured, added the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up that holds G at VSS lets the mirror charge the 2 pF load
       towards VDD, which could put nearly 3 V on the 1.2 V ADC input
       during a 1 us ramp. No row saw the peak.
     - high
     - The case does not hold for this start-up. Its pull-down on G is a
       0.45/10 um device of a few microamperes, so Vref rises with the loop.
     - vref_peak (at most 1.2 V) at every corner; 1 us ramps with ``make
       ramps`` and a 1 ms ramp with ``make startup-extras``, outside CI.
   * - S2
     - The only configuration was of kind models, so a drawn core with a
       wrong connection would pass every row on the schematic.
     - medium
     - bgr_qarray, bgr_rarray and bgr_mirror are drawn, and each has a
       configuration of kind analog with DRC, LVS and extraction;
       signoff/bgr.toml runs every row on their extracted netlists.
     - signoff/bgr_qarray.toml, bgr_rarray.toml and bgr_mirror.toml; the
       planted fault of a Q2 emitter on VA must fail LVS.
   * - S3
     - Every sample drew mismatch only at fixed tt, ss or ff, so a part with
       slow PMOS and fast NMOS, or the reverse, was never simulated.
     - medium
     - A plain ngspice deck takes the kit's statistical sections with fixed
       seeds at 2.97 V and -40 C, and the sf and fs corners run with 40
       mismatch samples.
     - ``make process-mc`` and ``make crossings``, outside CI (design
       notes, section 8).

3. Review of the first cut
==========================

The first cut and the revised plan were reviewed once the first cut had
been measured. The rows keep the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The Vref window missed over mismatch: 3 of 360 runs below 0.570 V
       (0.5682 V, fast, 125 C), with about 11 mV of spread set by the error
       amplifier's first stage.
     - high
     - Input pair 160/4 um in 16 fingers in weak inversion, load 3/12 um at
       twice the current and W/L, tail 5.4 uA, second-stage NMOS 6/12 um
       (design notes, section 3).
     - vref_window; the spread by group with ``make mismatch-groups``
       outside CI.
   * - 13
     - Collector-substrate leakage lifted Vref by 0.9 to 1.7 mV from 100 to
       125 C, which gave 31.1 ppm/C at slow.
     - medium
     - 112 leak units on VA (collector and base on VA, emitter open), and
       128 on VREF, which the device currents at 100 and 125 C showed to be
       the rest of the step (design notes, section 4).
     - tempco and tempco_stretch, on the extracted bgr_qarray.
   * - 14
     - The error loop had 58.4 degrees at slow before any parasitics.
     - medium
     - Miller capacitor 35 x 35 um and zero resistor of about 60 kOhm, sized
       with the new first stage: at least 69 degrees on the schematic.
     - pm_error on the extracted core.
   * - 15
     - A 'tool:' row in the pending list said that signoff could not judge
       the start-up peak, which was not true.
     - low
     - The row vref_peak (at most 1.2 V) in signoff/bgr.toml, and the
       measurement prints the peak instead of refusing the run.
     - vref_peak at every corner.
   * - 16
     - A shunt on every node (``.option rshunt``) moved Vref by 66 mV at
       1 GOhm, but it also loads the devices' inner nodes, so it named no
       net of the design.
     - low
     - 1 GOhm on each named net in turn: XB is the most sensitive net, at
       +0.39 mV, and no net reaches 0.4 mV; the item is closed.
     - A run outside CI, recorded in the design notes, section 6.
   * - 17
     - A larger amplifier load could bring its mirror pole near the
       crossover and take 15 to 19 degrees of margin.
     - high
     - The pair's gm was raised first and the load kept to 36 um2, so the
       pole stays far above the crossover; load, pair and compensation were
       sized together.
     - pm_error and vref_window.
   * - 18
     - A 6 mV spread seemed not to fit the window with the plan's 13 mV of
       nominal spread.
     - medium
     - The plan states the measured nominal spread; 6 mV stands as the aim.
     - vref_window; the spread by corner and temperature in the design
       notes, section 9.
   * - 19
     - The leak units could delay the start-up's release and lift Vref past
       1.2 V on a fast ramp.
     - high (as claimed)
     - The case does not hold: the start-up pulls G down through a weak
       device, and the peak stays near 0.6 V.
     - vref_peak at every corner; 1 us ramps with ``make ramps`` outside
       CI.
   * - 20
     - A plain capacitor from G to VDD breaks pm_error or psrr_1k.
     - medium
     - No such capacitor. A 27 x 27 um MIM capacitor from VDD to the first
       stage's mirror node moves G with VDD through the Miller capacitor
       above the loop's bandwidth (design notes, section 5).
     - psrr_100k (stretch), psrr_1k and pm_error.
   * - 21
     - The logic's flow figures gated nothing.
     - low
     - Locked rows logic_route, logic_slack_slow and logic_slack_fast.
     - The three rows, met in the sign-off run (README).

4. Loop margins
===============

The phase margins are given in the following table, from the clean-clone
CI run of commit d10e24c on 2026-12-26 (``signoff run signoff/bgr.toml``,
loops bench on nominal devices), with the bipolar array, the resistor array
and the mirror simulated from their extracted layouts and the undrawn nets
between the blocks loaded with their estimated wire loads. Each margin is
read at the loop's unity-gain frequency, given beside it. The buffer's
figure is the lowest of its three codes. The row limit is 55 degrees.

==============  ============  ============  ============
loop            tt            slow          fast
==============  ============  ============  ============
error           64.6 (0.62)   63.0 (0.71)   66.9 (0.50)
boost A         85.3 (9.72)   85.8 (9.64)   84.6 (9.39)
boost B         85.3 (9.70)   85.8 (9.62)   84.6 (9.39)
boost out       85.3 (9.72)   85.8 (9.64)   84.6 (9.39)
buffer          73.7 (0.94)   79.6 (0.99)   66.2 (0.86)
==============  ============  ============  ============

Margins are in degrees, unity-gain frequencies in MHz. The error loop has
the least room, 8.0 degrees at slow. On the schematic with the same sizes
it had 69.8, 69.3 and 71.0 degrees (design notes, section 3), and without
the wire loads on the extracted core 65.5, 64.2 and 67.7 degrees (run
ee2f6ef), so the drawn blocks' parasitics take 3 to 5 degrees and the
undrawn wiring's estimated loads about 1 degree more. No balancing
capacitor on VA is needed. The crossings outside CI give 63.8 to 75.3
degrees for the error loop on the schematic (design notes, section 8.1).

5. Review of the model, the logic and the planted faults
========================================================

The model, the test-control logic with its flow, the planted faults, the
booster gain rows and a Schmitt input for EN were reviewed before the last
clean-clone run, by working cases through them on the stored figures of run
46f7d0d and on short runs of the decoder alone and of the core's schematic.
The rows continue the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The model's offset sweep spanned only 1 mV, so an amplifier offset
       above 1 mV (a mismatch sample or a fault in bgr_erramp) stopped the
       model bench instead of moving its figure.
     - medium
     - A coarse sweep over 50 mV, then a fine one of 1 uV steps around its
       crossing.
     - model_agreement and model_vref at every corner.
   * - 23
     - The phase margin of a loop with positive feedback, T = -1000/(1 +
       jf/1 kHz), read 270 degrees and passed every margin row, and the
       booster gain rows read only the magnitude.
     - medium
     - The loops measurement refuses a loop whose T at the lowest
       frequency has no positive real part, and checks that the sweep starts
       at 100 Hz, where the gain is read.
     - Unit tests of benches/measure.py; every pm row.
   * - 24
     - The Schmitt input for EN lagged a 1 us supply ramp and turned the
       VBE switch and the buffer enable on up to 1.66 V while EN was low.
     - low
     - The Schmitt input was not kept, because in the model bench's tempco
       run it also stopped three of twelve transients (design notes, note
       1.16). EN at half the supply stays pending.
     - Pending item select-en-mid.
   * - 25
     - The thresholds of that Schmitt input in its note were those of a
       narrower set of corners.
     - low
     - The note gives the range over all process corners, both supply
       limits and both temperature limits.
     - Design notes, note 1.16.
   * - 26
     - The routed logic's slack would have been that of ideal wires had its
       parasitics failed to annotate.
     - low
     - The timing script reports the annotation, and the flow script fails
       on any unannotated or partly annotated driver. Hold slack is 16 ns
       plus the path, because the same I/O delays stand for early and late
       arrival, so setup binds.
     - logic_slack_slow and logic_slack_fast; unit tests of
       flow/flow_figures.py.
   * - 27
     - The logic bench's script accepted any number of checks above zero.
     - low
     - It requires the bench's 400 checks.
     - logic_bench; unit tests of benches/logic.py.
   * - 28
     - No bench compares the transistor decoder with its RTL.
     - low
     - None yet. The RTL's table was read against the decoder's netlist and
       agrees.
     - Pending item testdec-rtl-equivalence.
   * - 29
     - The R1 fault patches the drawn array's script, not its schematic, so
       it is also a layout slip.
     - low
     - None. A unit count typed wrong in the layout script is a slip of the
       circuit as drawn, and the model catches it through its own Vref, so
       it stands as the circuit fault that moves a figure of the model.
     - model_vref under the fault rarray_r1_short.

6. Review of the sign-off
=========================

The sign-off itself was read against its evidence after the clean-clone run
of 1b192fa: the scripts that judge the layout and the transients, the tests
that guard them, the figures that the documents quote and the time that CI
takes. Each repair is given below with its failing case and the test or run
that covers it. The rows continue the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - layout/rule_margins.py exited 0 with a negative margin, and printed
       nothing for a block with N+ areas and no substrate tie. A unit test
       asserted that silence.
     - high
     - The script prints its figures and then exits 1 with the reason for
       every negative margin and for N+ with no tie.
     - Unit tests with a tie 25 um from the far end of an N+ area, with N+
       and no tie, and with two wide Metal2 lines 0.20 um apart; ``make
       margins`` in CI.
   * - 31
     - The op, start-up and tempco measurements took the last sample of a
       transient without asking whether the run had reached its stop time.
       A start-up stopped by a time step too small at 13 us would have
       passed with a settling time of about 11 us.
     - high
     - Each transient deck writes its stop time beside its vectors, and
       the tempco deck writes the last time point of each of its twelve
       runs. The op, start-up, tempco and test-mode measurements and the
       model's reading of its tempco run refuse a run that ended early.
     - Unit tests on cut-short files for each of the five; the trial of
       note 1.18 of the design notes, in which 26 test-mode runs stopped
       early.
   * - 32
     - CI took 3139 s on eight cores against its aim of 30 minutes, 90 % of
       the simulation in the op, test-mode and start-up benches and 590 s
       in the planted faults.
     - medium
     - The transient benches solve with KLU, which factors this circuit
       about five times faster than Sparse 1.3 to the same Vref within a
       nanovolt, and stop once their figures are settled. The loops bench
       keeps one transient and one operating point for the runs that share
       their test pins. The faults are aimed at short benches (the
       boosters' gain from one operating point, the model's Vref from its
       block decks), and the drawn blocks' configurations run beside
       bgr.toml at the lowest priority.
     - Wall time of each configuration in the README, 977 s in all in run
       973b2a3; figures against run 1b192fa in section 14 of the design
       notes.
   * - 33
     - Two tests could not fail. The model test asserted VA - VB = 0, which
       holds by construction, and the noise case of the measurement's
       command line passed on a usage error, because the bench is named
       vref_noise.
     - low
     - A test recomputes every branch equation from the model's solution
       with an offset of either sign, and the noise case runs vref_noise on
       a missing folder and needs the read error.
     - Those tests in tests/test_model.py and tests/test_measure.py.
   * - 34
     - The documents said more than their run. model_vref's worst was
       0.6038 V at slow (26.2 mV of room), not 0.5987 V at fast. The notes
       gave the offset sweep's step as 2 uV where the bench takes 1 uV, and
       the CI time's miss was written nowhere.
     - low
     - The README (run 973b2a3) and the datasheet (run ee2f6ef, which gave
       the same figure) take each window row's worst as the figure nearest
       its limit. The notes give both sweeps of the offset, and the README
       the wall time of every configuration.
     - The README's table of run 973b2a3 and the datasheet's table of
       results.
   * - 35
     - The 20 ns step cap of the test-mode bench and ``trtol=1`` cured solver
       stops just after the pin edges in about one run in 120, which a
       trial on a few samples would not show. A looser step could bring
       them back.
     - medium
     - Pin edges of 300 ns with 100 ns steps were run on every sample at
       every corner and 26 of the 120 test-mode runs stopped on a time step
       too small in a leak unit of the extracted array. The bench keeps its
       20 ns edges and cap, the op bench its 50 ns step and the tempco bench
       its 100 ns step, and only the solver and the stop times changed.
     - The test-mode bench's 120 samples with the kept step, and every
       transient of the whole CI run (run 973b2a3).

7. Review of the drawn wiring
=============================

The review of the built IP and of the plan beyond it read the drawn core's
GDS and found that its wiring resistance, which extraction leaves out, sets
millivolts and ppm/C at this output level. The four findings below are that
review's on the wiring, each with the redraw that answers it and the run or
check that covers it. The rows continue the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The four strings of bgr_rarray returned their 13.2 uA through the
       block's 0.16 um Metal1 guard ring, up to about 100 um of it, which
       an estimate put at -1.8 mV on Vref. No run held it, because
       extraction is capacitance only.
     - high
     - Each string's foot leaves the block on a port of its own, and the
       feet and Q1's emitters meet VSS at one star (bgr_star in
       spice/bgr_core.spice) until the core's top level is drawn. The ring
       and the ties carry no string current and join the star at that
       point.
     - ``make wiring-check`` outside CI: the first drawing's ring alone
       moved Vref by -1.90 mV and the whole first drawing by -1.72 mV and
       -15.3 ppm/C at tt; the redraw gives -0.017 mV and +0.021 ppm/C
       (design notes, section 15). LVS of bgr_rarray fails a foot on the
       ring, because it would join two ports.
   * - 37
     - LVS could not see the ground star. Q1's emitter bus was also the
       metal of the array's substrate ties, and two grounds that both tap
       the substrate are one net to LVS, so a weak or missing joint
       between Q1's emitters and R1's foot passed it. Each 10 uV on Q1's
       emitters moves Vref by about 53 uV (the star's rows in section 15 of
       the design notes).
     - medium
     - Q1's emitters reach a port of their own, Q1_EMITTER, on metal that
       touches no tie, and VSS holds the ties alone. Their strap and R1's
       foot strap are equal and meet at the star, a Kelvin pair whose
       drop is only their own current.
     - LVS of bgr_qarray, which sees Q1_EMITTER and VSS as two ports, so a
       short between them or a unit left off the bus fails it; the star
       rows of the wiring table (+5.64 and -5.05 uV at tt). The joint at
       the star itself is one level up, where no LVS reaches until the
       core's top level is drawn (pending, core-top-level).
   * - 38
     - Series wiring in the strings: single vias and 0.2 um links added
       about 125 Ohm to R1 (0.47 %) and 290 Ohm to R3, and R3's centroid,
       counted in units rather than resistance, sat about 3.3 um off
       centre.
     - medium
     - R1 is drawn contiguous at the centre, every link of every string is
       on Metal1, and only the exits change layer, on via arrays of 70 to
       260 cuts. The placement search gave way to a literal map, and the
       script checks each string's centroid weighted by resistance (a bar
       of the parallel pair weighs a quarter).
     - layout/wiring.py on the GDS: R1 1.706 Ohm (0.0065 %), R2A 24.79,
       R2B 23.79 (0.012 %) and R3 7.474 Ohm (0.0063 %), each below 0.02 %
       of its string; the centroids printed by the script (0, -0.05,
       +0.05 and 0 um).
   * - 39
     - The nets between the drawn blocks and the others had lost their
       estimated wire loads when the extracted blocks came in, although
       that wiring is not drawn, and the drawn blocks' parasitics already
       took about 5 degrees of pm_error.
     - medium
     - The first floorplan's estimates are back on VA, VB, VPTAT, VREF, GM,
       G, the mirror's drains and cascode gates, VBN and VBP until the
       core's top level is drawn.
     - pm_error and the boosters' margins on the extracted core in the
       sign-off run d10e24c: the loads took 0.8 to 1.2 degrees of the error
       loop, which keeps 63.0 degrees at slow (section 4). The wiring itself
       stands in the pending list as core-top-level.
