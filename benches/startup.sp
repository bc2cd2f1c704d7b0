* startup: settling of Vref from a 10 us supply ramp
* ==============================================================================
* startup.sp  Vref settling from a 10 us supply ramp
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply, pins and loads
* ------------------------------------------------------------------------------
* The ramp time is a parameter so that runs outside CI can try 1 us and 1 ms.
* A long ramp needs a longer run, so stop is a parameter too. vstop only
* carries it to the control section.
.param   ramp = 10u  stop = 30u
vsupply  supply 0   pwl(0 0 {ramp} {vdd})
vstop    stoptime 0 {stop}
rsupply  supply vdd 10
vlow     low    0   0
ren      low    en    1k
rsel1    low    sel1  1k
rsel0    low    sel0  1k
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

.control
set wr_singlescale
set wr_vecnames
save v(vref)
option klu
let stop = @vstop[dc]
echo "$&stop" > startup_stop.txt
tran 20n $&stop
wrdata startup.txt v(vref)
.endc
.end
