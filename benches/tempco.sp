* tempco: Vref over -40 to 125 C, box method
* ==============================================================================
* tempco.sp  Vref over temperature, box method
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply, pins and loads
* ------------------------------------------------------------------------------
vsupply  supply 0   pwl(0 0 10u {vdd})
rsupply  supply vdd 10
vlow     low    0   0
ren      low    en    1k
rsel1    low    sel1  1k
rsel0    low    sel0  1k
xdut     vdd 0 vref pad en sel1 sel0  bgr_top
cadc     vref 0  2p
cpad     pad  0  50p

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Each temperature starts again from the supply ramp, so every point is the
* state that start-up reaches there. The corner's own temperature is not used.
* Each run's last time point is written beside its Vref, so that a run that
* stopped early is refused.
.control
set wr_singlescale
set wr_vecnames
save v(vref)
option klu
set stop = 25e-6
echo "$stop" > tempco_stop.txt

* Vref at the end of each run
setplot new
set table = $curplot
let temperature = vector(12)
let vref        = vector(12)
let end         = vector(12)
setscale temperature
let index = 0
foreach celsius -40 -25 -10 5 20 27 40 55 70 85 100 125
  option temp=$celsius
  tran 100n $stop
  set run = $curplot
  setplot $table
  let temperature[index] = $celsius
  let vref[index]        = {$run}.v(vref)[length({$run}.time) - 1]
  let end[index]         = {$run}.time[length({$run}.time) - 1]
  let index = index + 1
end
wrdata tempco.txt vref end
.endc
.end
