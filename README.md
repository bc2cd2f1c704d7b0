# 0.6 V gain-boosted current-mode reference on IHP SG13G2

## 1. Design

The IP is a current-mode bandgap reference that delivers 0.600 V to the
1.2 V ADC of an automotive sensor-interface chip, from the 3.3 V I/O supply
(2.97 to 3.63 V, -40 to 125 C). One PMOS mirror feeds two diode branches and
an output branch. A two-stage Miller amplifier holds the diode nodes VA and
VB equal, so each branch carries VBE/R2 plus NF VT ln 8 / R1, and the output
branch drives that current into R3:

    Vref = (R3/R2) (VBE1 + (R2/R1) NF VT ln 8)

Each of the three mirror branches is a regulated cascode. A PMOS
common-source booster with an NMOS current-source load senses the mirror
drain and drives the cascode gate, which holds the three currents equal while
the diode drains move with temperature. A unity-gain buffer behind an analog
mux lets a production tester read VBE, the PTAT node and Vref at a pad.
Every MOS device is sg13_hv, the bipolars are npn13G2 units at a 1:8 ratio
(16 against 128 separate instances), and the resistors are rppd. 112 leak
units on VA and 128 on VREF, with their emitters open, give each of the three
nodes the collector-substrate leakage of 128 units, so the leakage at 125 C
does not reach Vref through the mirror. A capacitor from VDD to the error
amplifier's mirror node moves G with the supply above the loop's bandwidth,
for supply rejection at 100 kHz.

The bipolar array, the resistor array and the mirror are drawn in Magic
(layout/), and every row of signoff/bgr.toml runs on their extracted
netlists, with the other leaves as transistors. The feet of the four
resistor strings and Q1's emitters leave their arrays on ports of their own
and meet VSS at one star point, whose straps spice/bgr_core.spice simulates
at their budgeted resistance until the core's top level is drawn.

The signal path is shown below.

```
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
```

## 2. Results

All figures in the table below come from one run of `.ci/run` on a clean
clone of commit d10e24c on 2026-12-26 (run d10e24c), with an empty HOME. It
ran `signoff run` on each configuration: signoff/bgr.toml (corners tt,
slow and fast) ended SIGNOFF PASS, and bgr_qarray.toml, bgr_rarray.toml and
bgr_mirror.toml each ended SIGNOFF PASS. The run took 1025 s of wall time on
eight cores, and section 2.1 gives where the time went. It is the first
sign-off of the redrawn resistor and bipolar arrays, the ground star's
budgeted straps and the restored wire loads; the datasheet,
doc/datasheet.rst, gives its figures with their curves.

In signoff/bgr.toml the bipolar array, the resistor array and the mirror
are simulated from the netlists that signoff extracts from their drawn
layouts (devices and wire capacitance), and the other leaf cells as
transistors from their schematics. Each row's worst figure over the
corners, mismatch samples and temperatures that it names is given below,
with its place and its room to the limit.

| row | limit | worst | where | room | status |
|---|---|---|---|---|---|
| vref_typ | 0.570 to 0.630 V | 0.6006 V | tt | 29.4 mV | met |
| vref_corners | 0.570 to 0.630 V | 0.5966 V (0.6026 V at slow) | fast | 26.6 mV | met |
| vref_window | 0.570 to 0.630 V | 0.6201 V (lowest 0.5874 V at fast, 125 C, sample 19) | slow, 125 C, sample 1 | 9.9 mV | met, 360 of 360 runs |
| tempco | at most 50 ppm/C | 21.93 ppm/C (13.66 at tt, 13.55 at slow) | fast | 28.1 ppm/C | met |
| tempco_stretch | at most 30 ppm/C | 21.93 ppm/C | fast | 8.1 ppm/C | met (stretch) |
| startup | at most 20 us | 11.00 us | fast | 9.0 us | met |
| startup_mismatch | at most 20 us | 10.84 us | slow, sample 40 | 9.2 us | met |
| vref_peak | at most 1.2 V | 0.6095 V | fast | 0.59 V | met |
| pm_error | at least 55 deg | 63.0 deg (64.6 at tt, 66.9 at fast) | slow | 8.0 deg | met |
| pm_boost_a | at least 55 deg | 84.6 deg | fast | 29.6 deg | met |
| pm_boost_b | at least 55 deg | 84.6 deg | fast | 29.6 deg | met |
| pm_boost_out | at least 55 deg | 84.6 deg | fast | 29.6 deg | met |
| pm_buffer | at least 55 deg | 66.2 deg | fast | 11.2 deg | met |
| boost_gain_a | at least 40 dB | 47.97 dB (50.90 at tt) | slow | 7.97 dB | met |
| boost_gain_b | at least 40 dB | 47.99 dB (50.92 at tt) | slow | 7.99 dB | met |
| boost_gain_out | at least 40 dB | 47.98 dB (50.91 at tt) | slow | 7.98 dB | met |
| psrr_1k | at least 50 dB | 79.5 dB (90.5 at tt) | fast | 29.5 dB | met |
| psrr_100k | at least 30 dB | 35.4 dB (38.9 at tt) | fast | 5.4 dB | met (stretch) |
| idd | at most 40 uA | 33.00 uA | tt | 7.0 uA | met |
| pad_vbe | at most 10 mV | 2.14 mV | fast, sample 33 | 7.9 mV | met |
| pad_ptat | at most 10 mV | 2.14 mV | fast, sample 33 | 7.9 mV | met |
| pad_vref | at most 10 mV | 2.12 mV | fast, sample 33 | 7.9 mV | met |
| model_agreement | at most 2 mV | 0.0045 mV (0.0034 at tt, 0.0039 at slow) | fast, 125 C | 2.0 mV | met, model against the extracted core |
| model_vref | 0.570 to 0.630 V | 0.6038 V (lowest 0.5987 V at fast) | slow | 26.2 mV | met, model |
| logic_bench | 0 failures | 0 | Icarus | | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | | met |
| logic_route | 0 violations | 0 | stock flow | | met |
| logic_slack_slow | at least 0 ns | 3.334 ns | slow Liberty, 5 % derate | 3.334 ns | met |
| logic_slack_fast | at least 0 ns | 3.723 ns | fast Liberty, 5 % derate | 3.723 ns | met |

vref_peak, model_vref and the three boost_gain rows are the project's own
rows in signoff/bgr.toml: the highest Vref during start-up, which the ADC
input sees, against the ADC's 1.2 V supply, the model's own Vref at 27 C
from its block decks alone (the prediction bench), and each booster's loop
gain at 100 Hz from one operating point (the boost bench, which gives the
loops bench's figures to the printed digits). The tempco row of each drawn
block's own configuration, with that block extracted and the rest as
schematics, gave 13.65 to 13.66, 13.55 to 13.56 and 21.92 to 21.93 ppm/C at
tt, slow and fast.

Against run 973b2a3, the last sign-off of the first drawing, the error
loop's margin fell by 1.2 degrees at slow (64.2 to 63.0 deg) and the
boosters' by 0.1 to 0.2 degrees, with the wire loads back on the undrawn
nets, and psrr_100k fell from 35.5 to 35.4 dB at fast. The box coefficient
moved by -0.02 ppm/C at tt and at fast, near the -0.014 and -0.018 ppm/C
that the wiring check gives for the star's straps alone
(doc/design_notes.rst, section 15). The spread of Vref over
mismatch is 4.7 to 6.3 mV (one sigma) at every corner and temperature of
the window row, against 4.1 to 5.8 mV in run 973b2a3: the redrawn arrays'
extracted netlists list their devices in another order, so the same seeds
draw other values, and 40 samples estimate a sigma to about 11 %. The group
runs of `make mismatch-groups` had given 6.64 mV at 125 C with every device
(doc/design_notes.rst, section 3), so the spread at 125 C stands above the
plan's aim of 6 mV (pending, vref-spread-aim), while the window row holds
with 9.9 mV of room.

The four planted faults were each caught in the same run: the Q2 emitter
strapped to VA fails LVS of bgr_qarray, R1's foot drawn one bar short
(three of its five units left in the path) moves the model's Vref out of
its window (model_vref, 0.7716 to 0.7768 V), booster B sensing XA fails
boost_gain_b (-57.78 dB at slow), and the swapped VBE and VREF codes fail
logic_bench (96 failures). The output noise is an estimate from .noise at
tt, outside CI: 509.5 nV/sqrt(Hz) at 1 kHz and 84.04 uV rms from 10 Hz to
100 kHz (`make noise` on a clean clone of commit d10e24c, design notes,
section 11). The drawn wiring's resistance is in no sign-off run; with every
path and the star's straps added to the extracted netlists Vref moves by
-17.2 uV and its slope by +0.021 ppm/C at tt (`make wiring-check` on commit
bd70f65, design notes, section 15). The runs outside CI (crossings, process
and mismatch together, start-up extras, mismatch by group, model records)
are in doc/design_notes.rst, sections 8, 10 and 11.

### 2.1 Run time

The table below gives the wall time of each part of run d10e24c on eight
cores, from the lines that `make signoff` prints and the check times of
each configuration's report.json. The three drawn blocks' configurations
run beside signoff/bgr.toml at the lowest priority, so they take only the
cores that it leaves idle, and the whole run is that of bgr.toml and the
build and unit tests before it.

| part | wall time |
|---|---|
| whole `.ci/run` | 1025 s |
| build, unit tests and margins | 32 s |
| signoff/bgr.toml | 993 s |
| its spec check (every row) | 783 s |
| its fault check (three faults) | 209 s |
| signoff/bgr_qarray.toml, beside it (DRC 86 s, spec 767 s, LVS fault 8 s) | 776 s |
| signoff/bgr_mirror.toml, beside it (DRC 674 s, spec 700 s) | 701 s |
| signoff/bgr_rarray.toml, beside it (DRC 112 s, spec 701 s) | 702 s |

The blocks' checks take a few seconds to two minutes each on idle cores;
here they wait for bgr.toml's cores. The wall time of each run of
bgr.toml's spec check in run d10e24c, read from the times of its run
folders, is given below. The spec check ends with the loops bench at fast
(512 s), in which every operating point and ac analysis needs gmin stepping
at 125 C.

| bench | runs | mean | longest | sum |
|---|---|---|---|---|
| testmode | 120 | 17.1 s | 23 s | 2051 s |
| op | 363 | 4.3 s | 7 s | 1548 s |
| loops | 3 | 211 s | 512 s | 634 s |
| startup | 43 | 10.4 s | 12 s | 446 s |
| model | 3 | 87 s | 111 s | 262 s |
| boost | 3 | 59 s | 146 s | 177 s |
| prediction | 3 | 50 s | 75 s | 149 s |
| tempco | 3 | 40 s | 43 s | 121 s |
| psrr | 3 | 24 s | 47 s | 72 s |
| flow, logic | 2 | | 55 s | 55 s |

The run is 48 s longer than run 973b2a3 (977 s), mostly in the loops bench
at fast (512 s against 405 s). The earlier clean-clone runs of this
sign-off took 1021 s (bad896e), 1092 s (70794bf), 1097 s (ef330d4), 977 s
(973b2a3) and 969 s (4bffe49).

## 3. Pins

The IP has one supply, one output and four test pins. EN, SEL1 and SEL0 are
3.3 V CMOS inputs, each with a weak pull-down inside, so an open pin reads low.
The pins must be driven rail to rail: with EN held near half the supply the
IP draws 241 uA at tt (`make startup-extras`, select_mid with EN at half the
supply, on the schematic, 2026-12-25, doc/design_notes.rst, note 1.16).

| pin | direction | function |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | ground and substrate |
| VREF | output | 0.600 V, for a 2 pF load; its source resistance is R3, 117.4 kOhm at tt and 27 C (106.0 at fast, 128.8 at slow; the model bench of run d10e24c) |
| PAD | output | test buffer output, high impedance while EN is low |
| EN | input | test enable |
| SEL1, SEL0 | input | test channel select |

The test codes are given in the following table.

| EN | SEL1 SEL0 | PAD carries |
|---|---|---|
| 0 | x x | high impedance, buffer unpowered |
| 1 | 0 0 | VBE of Q1 (the node VA) |
| 1 | 0 1 | VPTAT, the common emitter node of Q2, referred to VSS |
| 1 | 1 0 | VREF |
| 1 | 1 1 | no channel, buffer powered, input grounded |

## 4. Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice,
Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, KLayout, Python 3 with `venv` (the Python environment takes
NumPy, SciPy, Matplotlib, pytest and KLayout's module from
requirements.txt), and `signoff`, the sign-off command installed on the
machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make typical` | netlists the leaves, builds the Python environment, runs the op bench at tt (3.3 V, 27 C) and prints Vref and the supply current |
| `.ci/run` | installs what is missing, builds everything from source, runs the unit tests and `signoff run` on every configuration in signoff/, and prints `signoff/pending` |

`.ci/run` calls `make check`, the test command: the unit tests, `signoff run`
on each configuration in signoff/ (the drawn blocks' configurations beside
bgr.toml at the lowest priority, their reports printed after its own), and
`make margins`, which
prints the latch-up and wide-line margins of each drawn block and fails on
a negative margin or on N+ with no substrate tie.

The runs outside CI are make targets; their figures, with the dates they were
run, are in doc/design_notes.rst, section 8.

| command | what it runs |
|---|---|
| `make crossings` | op, startup and loops at the crossings of supply, temperature and process (runs/crossings.toml), and 40 mismatch samples of op at the sf and fs crossings |
| `make startup-extras` | the start from the low-current state with 40 samples at slow, a 1 ms supply ramp at tt, slow and fast, and the supply current with the select pins at VDD/2 (runs/startup_extras.toml) |
| `make process-mc` | 40 draws of process and mismatch together at 2.97 V and -40 C in plain ngspice, each a 10 us ramp judged for settling and the window |
| `make mismatch-groups` | the Vref spread at tt, 27 and 125 C with the mismatch of one group of devices at a time |
| `make ramps` | the start-up bench on 1 us supply ramps at tt, slow and fast |
| `make noise` | the output noise of Vref at tt, an estimate from .noise on the extracted core (runs/noise.toml) |
| `make wiring` | the resistance of every current-carrying path of the drawn blocks, from their GDS (layout/wiring.py) |
| `make wiring-check` | the tempco bench at tt and fast with each path's resistance added to the extracted netlists, one path at a time and all together (runs/wiring.toml) |
| `make model-records RUN=folder` | the model's Vref spread and white noise against the group runs, a sign-off run's samples and the noise run |
| `make plots RUN=folder` | the datasheet's plots in doc/plots/ from a sign-off run folder and the noise run |
| `make logic`, `make flow` | the Icarus bench of the test-control logic, and its run through the stock OpenROAD flow |

## 5. Files

The sources are arranged as in the following table.

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | bgr_core.spice and bgr_top.spice, the levels above the leaves |
| layout/ | Magic scripts of the drawn blocks, the rule-margin script, the wiring-resistance script and the helpers that finish and picture a GDS |
| runs/ | configurations and scripts of the runs outside CI |
| benches/ | ngspice decks and `measure.py`, which computes their figures, and the Icarus testbench of the test-control logic with its script |
| model/ | the Python model of Vref, its bench and block decks, and its records of spread and noise |
| rtl/ | bgr_testctl.sv, the decoder's function in SystemVerilog |
| flow/ | the stock OpenROAD flow run of the test-control logic, its constraints and timing script |
| signoff/ | bgr.toml and the configurations of the drawn blocks, their locked limits and the pending list |
| tests/ | unit tests of the measurements and scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, pictures of the drawn blocks, and the datasheet's plots with their script (doc/plots/) |

## 6. Open items

Every row of the specification is met in the sign-off run, and the items
that stand in `signoff/pending`, which CI prints, are the project's own:
the EN input at half the supply, a bench that compares the transistor
decoder with its RTL, the core's top-level wiring, the spread of Vref over
mismatch at 125 C against the plan's aim, one crossing of the loops bench
outside CI, and two findings about the kit's DRC deck, outside the project.

With EN held at half the supply (a tester that leaves it floating), the IP
draws 241 uA at tt (`make startup-extras`, 2026-12-25), against the 40 uA of
the supply row. A Schmitt input that removed it lagged fast supply ramps and
was not kept (doc/design_notes.rst, note 1.16), so the EN input is still to
be redrawn. No bench compares the transistor decoder with
rtl/bgr_testctl.sv; the logic bench's table was typed from the decoder's
netlist. Only the three blocks of the core are drawn, not the wiring of the
core's top level between them, whose nets carry estimated wire loads and
whose ground star carries budgeted strap resistances. At one crossing outside CI (fs, 3.63 V, 125
C) the loops bench finds no operating point for its runs with the buffer on;
it stands in the pending list with the figures of the runs that converged.

Extraction is capacitance only, so the drawn blocks' wiring resistance is in
no sign-off run. doc/design_notes.rst, section 15, gives every
current-carrying path of the drawn blocks with its resistance from the GDS
(`make wiring`) and its error from tempco runs with that resistance added to
the extracted netlists (`make wiring-check` on commit bd70f65, outside CI).
After the redraw of the two arrays the paths and the star's straps together
move Vref by -17.2 uV and its slope by +0.021 ppm/C at tt (-18.9 uV and
+0.026 ppm/C at fast), within the plan's budget of 0.2 mV and 1 ppm/C. The
first drawing gave -1.72 mV and -15.3 ppm/C (on commit 4e64479, with its
hand table).

The plan aims at a Vref spread of at most 6 mV (one sigma) at every corner
and temperature. Run d10e24c gives 4.7 to 6.3 mV on the extracted core, above
the aim at 125 C (6.28 to 6.32 mV), where the group runs of `make
mismatch-groups` gave 6.64 mV with every device; the area mismatch of the
bipolar units is its largest part, about a third of the variance at 27 C
and nearly half at 125 C (doc/design_notes.rst, section 3). The window row
holds with 9.9 mV of room, and the miss stands in the pending list
(vref-spread-aim).