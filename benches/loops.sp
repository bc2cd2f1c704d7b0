* loops: loop gain and phase margin of every feedback loop
* ==============================================================================
* loops.sp  loop gain of every loop, Tian's double injection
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
* Newton iteration, gmin and source stepping from zero fail on this circuit or
* settle the start-up in its zero state. So each run first finds its state by
* a transient from a supply ramped from zero over 10 us, with the guesses of
* the run before cleared. Its node voltages at the end become the node
* guesses of the operating point at the full supply, which the ac analyses
* start from. A run with the test pins of the run before keeps its guesses
* and operating point, because the same transient would give them again.
* The operating point's Vref is written down so that the measurement can
* refuse a run that is not in the working state.
.control
set wr_singlescale
set wr_vecnames
set loops   = ( error boost_a boost_b boost_out buffer_vbe buffer_ptat buffer_vref )
set probes  = ( error boosta boostb boosto buffer buffer buffer )
set drivers = ( g ya yb yo pad pad pad )
set loads   = ( gm yac ybc yoc fb fb fb )
set enables = ( 0 0 0 0 1 1 1 )
set highs   = ( 0 0 0 0 0 0 1 )
set lows    = ( 0 0 0 0 0 1 0 )
save $guesses i(verror) i(vboosta) i(vboostb) i(vboosto) i(vbuffer)
let vhigh = @vlevel[dc]
let state = -1
let run = 1
repeat 7

* the state reached from the supply ramp, with this run's test code, the
* guesses of the run before cleared
  let code = 4 * $enables[$&run] + 2 * $highs[$&run] + $lows[$&run]
  if code ne state
    let node = 1
    repeat $#guesses
      alterparam ns$&node = 0
      let node = node + 1
    end
    alterparam vstart = 0
    alterparam pin_en = $enables[$&run]
    alterparam pin_sel1 = $highs[$&run]
    alterparam pin_sel0 = $lows[$&run]
    reset
    tran 100n 30u
    let node = 1
    repeat $#guesses
      let settled = v($guesses[$&node])[length(time) - 1]
      alterparam ns$&node = $&settled
      let node = node + 1
    end
    destroy

* the operating point at the full supply: Newton iteration from those
* guesses, with gmin and source stepping and last a 20 us transient at the
* full supply behind it; the ac analyses start from it the same way. Newton
* iteration gets 1000 steps instead of 100 (itl1) and a smaller pivot
* threshold (pivtol 1e-20 and pivrel 1e-5 for 1e-13 and 1e-3), without which
* every fallback failed at 125 C with slow PMOS and the buffer on
    alterparam vstart = $&vhigh
    reset
    optran 1 1 1 100n 20u 0
    option itl1=1000 pivtol=1e-20 pivrel=1e-5
    op
    let vref_op = v(vref)
    set vrefop = "$&vref_op"
    destroy
  end
  echo "$vrefop" > loop_$loops[$&run]_op.txt

* voltage injection, then current injection
  set probe  = $probes[$&run]
  set driver = $drivers[$&run]
  set load   = $loads[$&run]
  alter v$probe acmag=1
  ac dec 20 100 1g
  set voltagerun = $curplot
  alter v$probe acmag=0
  alter i$probe acmag=1
  ac dec 20 100 1g
  alter i$probe acmag=0

* both injections into one file
  let vdriver = {$voltagerun}.v($driver)
  let vload   = {$voltagerun}.v($load)
  let iprobe  = i(v$probe)
  wrdata loop_$loops[$&run].txt vdriver vload iprobe
  destroy all
  let state = code
  let run = run + 1
end
.endc
.end
