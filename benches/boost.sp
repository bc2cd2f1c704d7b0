* boost: loop gain of each booster at 100 Hz from one operating point
* ==============================================================================
* boost.sp  loop gain of the three boosters at low frequency
* ==============================================================================

.include spice/bgr_core.spice
.include spice/bgr_top.spice

* ------------------------------------------------------------------------------
* Supply, pins, IP with its loops opened by probes, and loads
* ------------------------------------------------------------------------------
.include benches/probed.inc

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* The operating point is found as in the loops bench, once, with the test
* pins low. Each booster's probe then takes its voltage and its current
* injection over one decade from 100 Hz, where the loops bench reads the gain.
.control
set wr_singlescale
set wr_vecnames
set loops   = ( a b out )
set probes  = ( boosta boostb boosto )
set drivers = ( ya yb yo )
set loads   = ( yac ybc yoc )
save $guesses i(vboosta) i(vboostb) i(vboosto)
let vhigh = @vlevel[dc]

* state from the supply ramp
tran 100n 30u
let node = 1
repeat $#guesses
  let settled = v($guesses[$&node])[length(time) - 1]
  alterparam ns$&node = $&settled
  let node = node + 1
end

* operating point at the full supply, as in the loops bench
destroy
alterparam vstart = $&vhigh
reset
optran 1 1 1 100n 20u 0
option itl1=1000 pivtol=1e-20 pivrel=1e-5
op
let vref_op = v(vref)
echo "$&vref_op" > boost_op.txt
destroy

let run = 1
repeat 3
  set probe  = $probes[$&run]
  set driver = $drivers[$&run]
  set load   = $loads[$&run]
  alter v$probe acmag=1
  ac dec 10 100 1k
  set voltagerun = $curplot
  alter v$probe acmag=0
  alter i$probe acmag=1
  ac dec 10 100 1k
  alter i$probe acmag=0
  let vdriver = {$voltagerun}.v($driver)
  let vload   = {$voltagerun}.v($load)
  let iprobe  = i(v$probe)
  wrdata boost_$loops[$&run].txt vdriver vload iprobe
  destroy all
  let run = run + 1
end
.endc
.end
