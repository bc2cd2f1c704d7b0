* qarray.sp  VBE of the Q1 and Q2 groups and the leak against temperature
* ==============================================================================
* qarray.sp  diode groups and leak units against temperature
* ==============================================================================

@includes
@core

* ------------------------------------------------------------------------------
* Bipolar array with forced currents
* ------------------------------------------------------------------------------
* Q2's emitters meet R1 at VPTAT in the core; here VPTAT is held at ground, so
* VB is VBE of the Q2 group alone. The source on VREF reads the leak of the
* 128 units there, whose emitters are open. Q1's emitters reach ground
* through the core's star, as in the core.
xarray  va vb vptat vref q1_emitter 0                  bgr_qarray
xstar   0 r1_foot r2a_foot r2b_foot r3_foot q1_emitter  bgr_star

* Without a start at ground for Q1's emitters, the first point of the Q1
* sweep at 85 C stalled in gmin stepping on the leak units' thermal nodes.
.nodeset v(q1_emitter)=0
iq1     0 va     dc 1u
iq2     0 vb     dc 1u
vptat   vptat 0  dc 0
vleak   vref  0  dc 0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach celsius @temperatures
  option temp=$celsius
  dc iq1 @sweep
  let vbe_q1 = v(va)
  wrdata q1_$celsius vbe_q1
  dc iq2 @sweep
  let vbe_q2 = v(vb)
  wrdata q2_$celsius vbe_q2
  dc vleak 0.05 0.9 0.05
  let leak = -i(vleak)
  wrdata leak_$celsius leak
end
.endc
.end
