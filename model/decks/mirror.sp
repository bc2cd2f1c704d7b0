* mirror.sp  branch currents of the boosted mirror against its gate
* ==============================================================================
* mirror.sp  mirror, boosters and bias with the core's node voltages
* ==============================================================================

@includes

* ------------------------------------------------------------------------------
* Mirror with its boosters and bias
* ------------------------------------------------------------------------------
* The sources on VA, VB and VREF stand for the diode and resistor branches at
* the voltages that the model finds there, and read each branch current.
vsupply  vdd  0     dc {vdd}
vgate    g    0     dc 2.5
vva      va   0     dc 0.6
vvb      vb   0     dc 0.6
vvref    vref 0     dc 0.6
xmirror  vdd g ya yb yo xa xb xo va vb vref  bgr_mirror
xboosta  vdd 0 xa ya vbn                     bgr_boost
xboostb  vdd 0 xb yb vbn                     bgr_boost
xboosto  vdd 0 xo yo vbn                     bgr_boost
xbias    vdd 0 g vbn vbp                     bgr_bias

* ------------------------------------------------------------------------------
* Error amplifier at the same bias
* ------------------------------------------------------------------------------
* Its inputs sit at VA, with VB - VA swept, and its output is read against
* the gate voltage that the mirror needs.
vcommon  inn  0     dc 0.6
vdiff    inp  inn   dc 0
xerramp  vdd 0 inp inn out vbp               bgr_erramp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

@control
.endc
.end
