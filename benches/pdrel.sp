pdrel: whole circuit, PD asserted on the VM plateau and released, Voc = 2.0 V, VSTORE = 2.5 V
* PD rises at 2.05 ms in the first half cycle's VM conduction (a forced extraction, then
* parked) and falls at 2.3 ms; the wake-up must arm the macro again and the next beam period
* must hold two extractions and no FAULT. Figures (post harvest, window [3.45, 7.45] ms).
* CLK runs through the wake-up after the release (ARMED again at ~2.70 ms) and stops at 2.82 ms.
.param voc=2.0 vstore=2.5 tbeam=0.45m tpd=2.05m pdinit=0 tpdr=2.3m nclk=92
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
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 7.45m 0 5u
.control
save time v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
rusage time
.endc
.end
