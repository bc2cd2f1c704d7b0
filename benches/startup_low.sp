* startup_low: settling of Vref from the low-current state, supply already up
* ==============================================================================
* startup_low.sp  Vref settling from the low-current state
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply, pins and loads
* ------------------------------------------------------------------------------
vsupply  supply 0   {vdd}
rsupply  supply vdd 10
vlow     low    0   0
ren      low    en    1k
rsel1    low    sel1  1k
rsel0    low    sel0  1k
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

* ------------------------------------------------------------------------------
* Low-current state
* ------------------------------------------------------------------------------
* The operating point is solved with the mirror gate G held one threshold
* below the supply (0.8 V is that of the mirror PMOS at the slow corner), so
* the mirror carries little and the diodes barely conduct. The transient then
* releases G and shows whether the start-up still carries Vref to its working
* state.
.param   gate_drop = 0.8
.ic      v(xdut.g)={vdd - gate_drop}

* That operating point fails on a singular matrix at these currents without a
* shunt on every node. 1 TOhm draws at most 3 pA from each.
.option  rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.g) v(xdut.xtop.va)
tran 20n 60u
let g_start  = v(xdut.g)[0]
let va_start = v(xdut.xtop.va)[0]
echo "g_start_v = $&g_start"
echo "va_start_v = $&va_start"
wrdata startup.txt v(vref) v(xdut.g) v(xdut.xtop.va)
.endc
.end
