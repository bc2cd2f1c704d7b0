* select_mid: Vref and supply current with SEL1 and SEL0 at half the supply
* ==============================================================================
* select_mid.sp  supply current with the select pins at mid-supply
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* The select pins follow half the supply up its ramp, so that neither stands
* above VDD while it rises. EN stays low, or with en_half = 1 it follows half
* the supply as well.
vsupply  supply 0   pwl(0 0 10u {vdd})
rsupply  supply vdd 10
vhalf    half   0   pwl(0 0 10u {vdd/2})
.param   en_half = 0
venpin   enpin  0   pwl(0 0 10u {en_half*vdd/2})
ren      enpin  en    1k
rsel1    half   sel1  1k
rsel0    half   sel0  1k

* ------------------------------------------------------------------------------
* IP and loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsupply)
tran 50n 40u
wrdata op.txt v(vref) i(vsupply)
.endc
.end
