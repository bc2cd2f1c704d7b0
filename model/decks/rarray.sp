* rarray.sp  rppd strings against voltage and temperature
* ==============================================================================
* rarray.sp  resistor strings against voltage and temperature
* ==============================================================================

@includes
@core

* ------------------------------------------------------------------------------
* Resistor array with forced node voltages
* ------------------------------------------------------------------------------
* One source sets VA, VB and VREF together through ammeters, so each string
* is read at the voltages that the core gives its nodes. The feet reach ground
* through the core's star, so each string's figure holds its own strap.
xarray  va vb vptat vref r1_foot r2a_foot r2b_foot r3_foot 0  bgr_rarray
xstar   0 r1_foot r2a_foot r2b_foot r3_foot q1_emitter         bgr_star
vnode   node  0     dc 0.6
vr2a    node  va    dc 0
vr2b    node  vb    dc 0
vr3     node  vref  dc 0
vptat   vptat 0     dc 0.06

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach celsius @temperatures
  option temp=$celsius
  dc vnode 0.05 0.9 0.05
  let r2a = v(va) / i(vr2a)
  let r2b = v(vb) / i(vr2b)
  let r3  = v(vref) / i(vr3)
  wrdata strings_$celsius r2a r2b r3
  dc vptat 0.02 0.9 0.02
  let r1 = -v(vptat) / i(vptat)
  wrdata r1_$celsius r1
end
.endc
.end
