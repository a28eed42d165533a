wakeup: PD release into the first extraction, Voc = 1.0 V, VSTORE = 2.5 V
* PD high from the start (parked, settled), released at 100 us; the beam starts at a current
* zero at 0.6 ms so the first extraction falls at ~2.6 ms.
* Figures: armed_us (ARMED rising after PD release), ref_settle_us (the reference current
* within 5% of its final value: the drain current of the reference's output device, read from
* the device model), and the first extraction normal (one extraction, no FAULT).
* CLK stops at 0.59 ms, after ARMED (~0.50 ms).
.param voc=1.0 vstore=2.5 tbeam=0.6m tpd=100u pdinit=1 tpdr=2 nclk=19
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
.tran 1u 2.75m 0 5u
.control
save time v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst) @n.xdut.xana.xref.x1.xm5.nsg13_hv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst) @n.xdut.xana.xref.x1.xm5.nsg13_hv_nmos[ids]
rusage time
.endc
.end
