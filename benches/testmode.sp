* testmode: pad against each selected node into 50 pF
* ==============================================================================
* testmode.sp  pad against each selected node into 50 pF
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply and code sequence
* ------------------------------------------------------------------------------
* EN rises at 12 us with code 00 (VBE), then 01 (PTAT) at 19 us and 10 (VREF)
* at 26 us. The pad settles within 1 uV of its final error 5 us after each
* edge. Pins are driven through 1 kOhm with 20 ns edges.
vsupply  supply 0   pwl(0 0 10u {vdd})
rsupply  supply vdd 10
venable  enable  0  pwl(0 0 12u 0 12.02u {vdd})
vsel1    select1 0  pwl(0 0 26u 0 26.02u {vdd})
vsel0    select0 0  pwl(0 0 19u 0 19.02u {vdd} 26u {vdd} 26.02u 0)
ren      enable  en    1k
rsel1    select1 sel1  1k
rsel0    select0 sel0  1k

* ------------------------------------------------------------------------------
* IP and loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

.control
set wr_singlescale
set wr_vecnames
save v(pad) v(vref) v(xdut.xtop.va) v(xdut.xtop.vptat)
* Steps no longer than the pins' edges: with ngspice's own limit one mismatch
* sample at fast stopped with a time step too small just after EN rose, and
* with 300 ns edges and 100 ns steps 26 of the 120 samples stopped so.
option klu
let stop = 33u
echo "$&stop" > testmode_stop.txt
tran 100n $&stop 0 20n
wrdata testmode.txt v(pad) v(xdut.xtop.va) v(xdut.xtop.vptat) v(vref)
.endc
.end
