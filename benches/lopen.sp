lopen: whole circuit with the inductor open, Voc = 1.0 V, VSTORE = 3.0 V, CLK running
* The first extraction finds no current path: EXT1 must end by the time-out in FAULT, with no
* node above the devices' rating and the store's charge kept. Figures (post fault): FAULTs,
* the highest node voltage once the supplies are up, the store's drop over the run.
.param voc=1.0 vstore=3.0 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=1e6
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
* the open: the inductor's series resistance raised to 1 Gohm (set after the fixture's value)
.param rlx=1e9
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 2.65m 0 5u
.control
save time v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
rusage time
.endc
.end
