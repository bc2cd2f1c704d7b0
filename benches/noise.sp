* noise: output noise of Vref at the typical corner, an estimate from .noise
* ==============================================================================
* noise.sp  output noise of Vref, estimate from .noise
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply, pins held low, IP with its probes silent, loads
* ------------------------------------------------------------------------------
.include benches/probed.inc

* KLU refuses .noise, so the matrix stays with Sparse 1.3.
.option sparse

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The operating point is found as in psrr.sp: a transient from a supply ramped
* from zero gives the node guesses, and the operating point at the full supply
* falls back to a 20 us transient. Its Vref is written down so that the
* measurement can refuse a run that is not in the working state.
*
* sqrnoise keeps every result as power (V^2/Hz, V^2), so a source with negative
* power stays visible instead of turning into nan. Each analysis redoes the
* operating point from the same guesses. The expanded listing names each
* device's model, from which the measurement picks the rppd resistors.
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
set filetype = ascii
save $guesses
let vhigh = @vlevel[dc]
tran 50n 30u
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
echo "$&vref_op" > noise_op.txt
listing expand > noise_listing.txt
destroy

* spectrum and integrated contributions, 10 Hz to 100 kHz
noise v(vref) vsupply dec 20 10 100k 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
write noise_sources.raw

* contributions at 1 kHz
noise v(vref) vsupply lin 1 1k 1k 1
setplot noise3
write noise_sources_1khz.raw
.endc
.end
