zcd: the real extraction sequence at Voc = 1.0 V, VSTORE = {vstore}: flyback end against the inductor-current zero
* Wake-up, then the first SECE half cycle from a current zero at 0.5 ms: PEAK -> EXT1 -> EXT2
* with ZEN rising at PEAK, on the core, SW3, SWR, the logic, shifters and drivers.
* Figure: error_ns = flyback end (SWR gate rising through mid-swing) minus the zero of the
* inductor current, for the extraction at ~2.5 ms.
.param voc=1.0 vstore=1.8 tbeam=0.5m tpd=1 pdinit=0
.include cells/nvc.spice
.include cells/vmdiode.spice
.include cells/vhi.spice
.include cells/core.spice
.include cells/ref.spice
.include cells/lsup.spice
.include cells/drvn.spice
.include cells/drvp.spice
.include cells/pwr.spice
.include cells/vmsece.spice
.include benches/harvest_fixture.inc
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 2.65m 0 5u
.control
save time v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd)
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd)
.endc
.end
