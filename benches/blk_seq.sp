blk_seq: the sequencer in ngspice (d_cosim + Verilator), a wake-up and one SECE extraction
* Build first: make logic. Run: signoff sim signoff/dev_seq.toml blk_seq --corner tt
* signoff supplies the models, .temp and the params vdd and vddl; the line below holds defaults.
* Open loop: PWL comparator waveforms, timed from the contract, each through 1 kohm with 10 ns
* edges (the down-shift inverter of the comparator that drives it). CLK: 32.768 kHz, first
* rising edge at 10 us, so ARMED is due at the 12th edge, 10 + 11 x 30.518 = 345.7 us.
* Each output drives its next stage, an lsup (cells/lsup.spice) to VCHIP = {vdd}.
.param vddl=1.2 vdd=3.0
.include ../cells/seq_cosim.spice
.include ../cells/lsup.spice

vddl  vddl_s 0 {vddl}
rvddl vddl_s vddl 1                      $ supply source resistance
vss   vss 0 0
vchip vchip_s 0 {vdd}
rvchip vchip_s vchip 1                   $ supply source resistance

* ---- drives: source, 1 kohm, pin ----
vrstn  s_rstn  0 pwl(0 0 2u 0 2.01u {vddl})
vpd    s_pd    0 pwl(0 {vddl} 5u {vddl} 5.01u 0)
vclk   s_clk   0 pulse(0 {vddl} 10u 10n 10n 15.249u 30.5176u)
vpeak  s_peak  0 pwl(0 0 360u 0 360.01u {vddl} 371u {vddl} 371.01u 0)
vvmon  s_vmon  0 0
vzc    s_zc    0 pwl(0 0 360.5u 0 360.51u {vddl} 370u {vddl} 370.01u 0 372u 0 372.01u {vddl} 372.2u {vddl} 372.21u 0)
vpolp  s_polp  0 pwl(0 0 355u 0 355.01u {vddl} 371u {vddl} 371.01u 0)
vpoln  s_poln  0 0
vbias  s_bias  0 pwl(0 0 200u 0 200.01u {vddl})
rrstn  s_rstn  rstn   1k
rpd    s_pd    pd     1k
rclk   s_clk   clk    1k
rpeak  s_peak  peak   1k
rvmon  s_vmon  vmon   1k
rzc    s_zc    zc     1k
rpolp  s_polp  polp   1k
rpoln  s_poln  poln   1k
rbias  s_bias  biasok 1k

xdut vddl vss rstn pd clk peak vmon zc polp poln biasok refen cmpen vmen zen pkrst nrst park
+ sw1p sw1n sw2 sw3 swr armed vm fault seq_cosim

* ---- loads: the next stage, an lsup each ----
xl1  refen vddl vchip vss h_refen hb_refen vss vss vchip vchip lsup
xl2  cmpen vddl vchip vss h_cmpen hb_cmpen vss vss vchip vchip lsup
xl3  vmen  vddl vchip vss h_vmen hb_vmen vss vss vchip vchip lsup
xl4  zen   vddl vchip vss h_zen hb_zen vss vss vchip vchip lsup
xl5  pkrst vddl vchip vss h_pkrst hb_pkrst vss vss vchip vchip lsup
xl6  nrst  vddl vchip vss h_nrst hb_nrst vss vss vchip vchip lsup
xl7  park  vddl vchip vss h_park hb_park vss vss vchip vchip lsup
xl8  sw1p  vddl vchip vss h_sw1p hb_sw1p vss vss vchip vchip lsup
xl9  sw1n  vddl vchip vss h_sw1n hb_sw1n vss vss vchip vchip lsup
xl10 sw2   vddl vchip vss h_sw2 hb_sw2 vss vss vchip vchip lsup
xl11 sw3   vddl vchip vss h_sw3 hb_sw3 vss vss vchip vchip lsup
xl12 swr   vddl vchip vss h_swr hb_swr vss vss vchip vchip lsup
xl13 armed vddl vchip vss h_armed hb_armed vss vss vchip vchip lsup
xl14 vm    vddl vchip vss h_vm hb_vm vss vss vchip vchip lsup
xl15 fault vddl vchip vss h_fault hb_fault vss vss vchip vchip lsup

.save v(pd) v(refen) v(cmpen) v(armed) v(park) v(peak) v(sw1n) v(sw2) v(sw3) v(swr) v(zc) v(zen)
+ v(nrst) v(pkrst) v(vmen) v(fault) v(h_sw1n) v(h_sw3)
.tran 20n 380u

* wake-up
.meas tran t_refen  when v(refen)={0.5*vddl} rise=1
.meas tran t_cmpen  when v(cmpen)={0.5*vddl} rise=1
.meas tran t_armed  when v(armed)={0.5*vddl} rise=1
.meas tran t_park   when v(park)={0.5*vddl} fall=1
.meas tran t_pd     when v(pd)={0.5*vddl} fall=1
.meas tran refen_ns param='(t_refen - t_pd) * 1e9'
.meas tran cmpen_us param='t_cmpen * 1e6'
.meas tran armed_us param='t_armed * 1e6'
.meas tran park_ns  param='(t_park - t_armed) * 1e9'
* one SECE extraction: PEAK -> EXT1, ZC falling -> EXT2, ZC rising -> IDLE
.meas tran t_peak   when v(peak)={0.5*vddl} rise=1
.meas tran t_sw1n   when v(sw1n)={0.5*vddl} rise=1
.meas tran t_sw3off when v(sw3)={0.5*vddl} fall=1
.meas tran t_zcf    when v(zc)={0.5*vddl} fall=1
.meas tran t_swr    when v(swr)={0.5*vddl} rise=1
.meas tran t_sw1nf  when v(sw1n)={0.5*vddl} fall=1
.meas tran t_zcr    when v(zc)={0.5*vddl} rise=2
.meas tran t_swrf   when v(swr)={0.5*vddl} fall=1
.meas tran ext1_ns  param='(t_sw1n - t_peak) * 1e9'
.meas tran sw3_ns   param='(t_sw3off - t_peak) * 1e9'
.meas tran ext2_ns  param='(t_swr - t_zcf) * 1e9'
.meas tran sw1_on_us param='(t_sw1nf - t_sw1n) * 1e6'
.meas tran idle_ns  param='(t_swrf - t_zcr) * 1e9'
* levels at the end: IDLE with PKRST high, NRST high, no FAULT
.meas tran nrst_end_v  find v(nrst)  at=378u
.meas tran pkrst_end_v find v(pkrst) at=378u
.meas tran vmen_end_v  find v(vmen)  at=378u
.meas tran fault_max_v max v(fault) from=10u to=380u
* the next stage follows: SW1N and SW3 at VCHIP level in EXT1
.meas tran sw1n_vh_v find v(h_sw1n) at=365u
.meas tran sw3_vh_v  find v(h_sw3)  at=365u
.end
