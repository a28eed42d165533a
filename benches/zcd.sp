zcd: the real extraction sequence, VSTORE = {vstore}: flyback end against the inductor-current zero
* After the wake-up, a bench current charges Cp to 1.5 V in 50 us (below either VSTORE, so the
* macro stays in SECE), then reverses as a beam's current does through its zero (a ramp of
* -0.044 A/s, the slope of 2 pi fP Cp Voc at Voc = 1 V): VREC turns down, PEAK fires and the
* sequence runs PEAK -> EXT1 -> EXT2 with ZEN rising at PEAK, on the core, SW3, SWR, the logic,
* shifters and drivers. The sine beam of the fixture is off (voc = 0).
* Figure: error_ns = flyback end (SWR gate rising through mid-swing) minus the zero of the
* inductor current.
.param voc=0 vstore=1.8 tbeam=0 tpd=1 pdinit=0 tpdr=2 nclk=14
.param vpre=1.5 tpre=0.45m
.include cells/nvc.spice
.include cells/vmdiode.spice
.include cells/vhi.spice
.include cells/core.spice
.include cells/ref.spice
.include cells/lsup.spice
.include cells/uvlo.spice
.include cells/drvn.spice
.include cells/drvp.spice
.include cells/drvr.spice
.include cells/pwr.spice
.include cells/nclr.spice
.include cells/vmsece.spice
.include benches/harvest_fixture.inc
* reltol 1e-3 in place of the fixture's 2e-4: 38 % fewer iterations, error_ns within 0.5 ns, every
* sample of the row finishes (docs/failures.md); the 8 ms benches keep 2e-4
.option reltol=1e-3
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
IPRE_CP VN VP PWL(0 0 {tpre} 0 {tpre+1u} {cp*vpre/50u} {tpre+50u} {cp*vpre/50u} {tpre+51u} 0 {tpre+351u} -13.2u)
.tran 1u 1.2m 0 5u
.control
save time v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
* the run ends 5 us after the extraction (ZEN's fall): the figure needs no more, and the CLK
* period that clears the NVC latches afterwards costs ~14 % of the time points (12.5 k against
* 14.6 k at tt). 0.6 V lies between 0.45 and 0.55 VDDL at every corner (VDDL 1.08-1.32 V).
* Each resume is guarded: a resume after the analysis has ended (its end reached, or a
* "timestep too small") starts a new run from t = 0 with the sequencer's co-simulation still at
* the old time, and that run makes time points without end (docs/failures.md: three zcd samples
* held their allowance so). A stage goes on only where its stop condition holds at the last
* time point. The end, 1.2 ms, lies well past the latest extraction seen (0.79 ms); without an
* extraction the post finds none.
stop when v(xdut.zen) > 0.6
run
let nt = length(time)
let zl = v(xdut.zen)[nt-1]
if zl gt 0.6
  delete all
  stop when v(xdut.zen) < 0.6
  resume
  let nt = length(time)
  let zl = v(xdut.zen)[nt-1]
  if zl lt 0.6
    let tend = time[nt-1] + 5u
    delete all
    stop when time > $&tend
    resume
  end
end
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
rusage time
.endc
.end
