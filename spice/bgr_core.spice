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
* Bipolar and resistor arrays
* ------------------------------------------------------------------------------
xqarray  VA VB VPTAT VREF VSS                    bgr_qarray
xrarray  VA VB VPTAT VREF VSS VSS VSS VSS VSS    bgr_rarray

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
* The nets of the drawn blocks (bgr_mirror, bgr_qarray, bgr_rarray) take their
* capacitance from the extracted layouts instead.
xwg      G     VSS  cparasitic C=10f
xwvbn    VBN   VSS  cparasitic C=15f
xwvbp    VBP   VSS  cparasitic C=15f
.ends bgr_core
