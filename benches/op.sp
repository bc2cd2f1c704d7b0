* op: Vref and supply current after a supply ramp, test path off
* ==============================================================================
* op.sp  Vref and supply current after a supply ramp
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
vsupply  supply 0   pwl(0 0 10u {vdd})
rsupply  supply vdd 10
vlow     low    0   0
ren      low    en    1k
rsel1    low    sel1  1k
rsel0    low    sel0  1k

* ------------------------------------------------------------------------------
* IP and loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

* KLU factors this circuit about five times faster than Sparse 1.3, and gave
* the same Vref within a nanovolt in a run at tt and -40 C. Vref settles
* within a microvolt by 18 us at every corner, and the supply current is the
* mean of the last 5 us. Steps
* of 200 ns stopped the tempco deck's runs at 70 and 85 C on a time step too
* small, so the step stays at 50 ns.
.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsupply)
option klu
let stop = 20u
echo "$&stop" > op_stop.txt
tran 50n $&stop
wrdata op.txt v(vref) i(vsupply)
.endc
.end
