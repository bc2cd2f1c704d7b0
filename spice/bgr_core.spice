* ==============================================================================
* bgr_core.spice  current-mode core with its loops
* ==============================================================================
* The loop nets come out in pairs (driver side first) so that a testbench can
* open a loop with a probe. bgr_top joins each pair by net name.

.subckt bgr_core VDD VSS VREF VA VPTAT VBP G GM YA YAC YB YBC YO YOC

* ------------------------------------------------------------------------------
* Mirror and boosters
* ------------------------------------------------------------------------------
xmirror  VDD GM YAC YBC YOC XA XB XO VA VB VREF  bgr_mirror
xboosta  VDD VSS XA YA VBN                       bgr_boost
xboostb  VDD VSS XB YB VBN                       bgr_boost
xboosto  VDD VSS XO YO VBN                       bgr_boost

* ------------------------------------------------------------------------------
* Bipolar and resistor arrays, and their ground star
* ------------------------------------------------------------------------------
xqarray  VA VB VPTAT VREF Q1_EMITTER VSS         bgr_qarray
xrarray  VA VB VPTAT VREF R1_FOOT R2A_FOOT R2B_FOOT R3_FOOT VSS  bgr_rarray
xstar    VSS R1_FOOT R2A_FOOT R2B_FOOT R3_FOOT Q1_EMITTER        bgr_star

* ------------------------------------------------------------------------------
* Error amplifier, bias and start-up
* ------------------------------------------------------------------------------
* VB rises more than VA for a rise in current, so VB drives INP.
xerramp  VDD VSS VB VA G VBP                     bgr_erramp
xbias    VDD VSS GM VBN VBP                      bgr_bias
xstartup VDD VSS GM VA                           bgr_startup

* ------------------------------------------------------------------------------
* Wire loads, estimated from the floorplan
* ------------------------------------------------------------------------------
* The wiring between the blocks is not drawn yet. Inside the drawn blocks
* (bgr_mirror, bgr_qarray, bgr_rarray) the nets take their capacitance from
* the extracted layouts, and these loads stand for the wires between them.
xwva     VA    VSS  cparasitic C=20f
xwvb     VB    VSS  cparasitic C=20f
xwvptat  VPTAT VSS  cparasitic C=10f
xwvref   VREF  VSS  cparasitic C=20f
xwgm     GM    VSS  cparasitic C=30f
xwg      G     VSS  cparasitic C=10f
xwxa     XA    VSS  cparasitic C=5f
xwxb     XB    VSS  cparasitic C=5f
xwxo     XO    VSS  cparasitic C=5f
xwya     YAC   VSS  cparasitic C=5f
xwyb     YBC   VSS  cparasitic C=5f
xwyo     YOC   VSS  cparasitic C=5f
xwvbn    VBN   VSS  cparasitic C=15f
xwvbp    VBP   VSS  cparasitic C=15f
.ends bgr_core

* ------------------------------------------------------------------------------
* Ground star
* ------------------------------------------------------------------------------
* Each string's foot and Q1's emitter bus leave their blocks on straps of
* their own and meet VSS at one point. The guard ring and the substrate ties
* carry no string current and join the star at that point directly. Until
* the core's top level is drawn, each strap is the resistance that the
* design notes' wiring table budgets for it. Q1's emitter strap and R1's
* foot strap are equal, so that the star's drop between them stays a
* Kelvin pair.
.subckt bgr_star VSS R1_FOOT R2A_FOOT R2B_FOOT R3_FOOT Q1_EMITTER
xstrapr1   R1_FOOT     VSS  Rparasitic R=0.5
xstrapq1   Q1_EMITTER  VSS  Rparasitic R=0.5
xstrapr3   R3_FOOT     VSS  Rparasitic R=0.5
xstrapr2a  R2A_FOOT    VSS  Rparasitic R=2
xstrapr2b  R2B_FOOT    VSS  Rparasitic R=2
.ends bgr_star
