* psrr: supply rejection of Vref at 1 kHz and 100 kHz
* ==============================================================================
* psrr.sp  supply rejection of Vref
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply with its ac input, pins held low, IP with its probes silent, loads
* ------------------------------------------------------------------------------
.include benches/probed.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The state is found by a transient from a supply ramped from zero over 10 us.
* Its node voltages at the end become the node guesses of the operating point
* at the full supply, with the loops bench's iteration limit and pivot
* thresholds, and the operating point's Vref is
* written down so that the measurement can refuse a run that is not in the
* working state.
.control
set wr_singlescale
set wr_vecnames
save $guesses
let vhigh = @vlevel[dc]
tran 100n 30u
let node = 1
repeat $#guesses
  let settled = v($guesses[$&node])[length(time) - 1]
  alterparam ns$&node = $&settled
  let node = node + 1
end
destroy
alterparam vstart = $&vhigh
alterparam supply_ac = 1
reset
optran 1 1 1 100n 20u 0
option itl1=1000 pivtol=1e-20 pivrel=1e-5
op
let vref_op = v(vref)
echo "$&vref_op" > psrr_op.txt
ac dec 20 10 10meg
wrdata psrr.txt v(vref)
.endc
.end
