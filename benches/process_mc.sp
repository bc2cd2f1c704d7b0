* process_mc: Vref from a 10 us supply ramp, process and mismatch drawn together
* ==============================================================================
* process_mc.sp  start-up at 2.97 V and -40 C, process and mismatch
* ==============================================================================

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* The statistical sections draw process once per run with gauss(), but load
* the device subcircuits without mismatch. The mismatch subcircuits are
* included ahead of them, because ngspice keeps the first definition of a
* subcircuit and ignores a later one with a warning. Each device then draws
* its own mismatch about the process draw.
.include sg13g2_moshv_mismatch.lib
.include sg13g2_moshv_mod_mismatch.lib
.include resistors_mod_mismatch.lib
.include capacitors_mod_mismatch.lib
.lib cornerMOShv.lib  mos_tt_stat
.lib cornerRES.lib    res_typ_stat
.lib cornerCAP.lib    cap_typ_stat

* The npn13G2 of the mismatch file has one parameter more than the plain one,
* and ngspice stops on such a pair. So hbt_typ_stat is set out here, with the
* mismatch file in place of the plain one.
.param vbic_cje_norm    = 1.0  vbic_cjc_norm    = 1.0  vbic_cjcp_norm   = 1.0
+      vbic_is_norm     = 1.0  vbic_ibei_norm   = 1.0  vbic_re_norm     = 1.0
+      vbic_rcx_norm    = 1.0  vbic_rbx_norm    = 1.0  vbic_tf          = 1.0
.param sgp_mpa_cje_norm = 1.0  sgp_mpa_cjc_norm = 1.0  sgp_mpa_is_norm  = 1.0
+      sgp_mpa_bf_norm  = 1.0  sgp_mpa_re_norm  = 1.0  sgp_mpa_rb_norm  = 1.0
+      sgp_mpa_rc_norm  = 1.0
.include sg13g2_hbt_stat.lib
.include sg13g2_hbt_mod_mismatch.lib

* Without a seed ngspice draws from its process id, so each run's wrapper
* deck sets .option seed ahead of this deck.
.option method=gear reltol=1e-4 abstol=1e-9 itl4=100
.temp   -40
.param  vdd = 2.97

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
.include ../build/xschem/bgr_mirror.spice
.include ../build/xschem/bgr_boost.spice
.include ../build/xschem/bgr_qarray.spice
.include ../build/xschem/bgr_rarray.spice
.include ../build/xschem/bgr_erramp.spice
.include ../build/xschem/bgr_bias.spice
.include ../build/xschem/bgr_startup.spice
.include ../build/xschem/bgr_testdec.spice
.include ../build/xschem/bgr_testmux.spice
.include ../build/xschem/bgr_testbuf.spice
.include ../spice/bgr_core.spice
.include ../spice/bgr_top.spice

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

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 20n 60u
wrdata process_mc.txt v(vref)
.endc
.end
