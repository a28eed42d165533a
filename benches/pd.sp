pd: PD asserted on the VM plateau (Voc = 2.0 V, VSTORE = 2.5 V), then settled power-down
* The sequencer runs as the kit's stdcell transistors (vmsece_tr), so the 1.2 V logic supply's
* current is simulated. PD rises at 2.6 ms, in the VM conduction of the first half cycle; the
* macro must extract once, then park. Figures (post): ichip_na and ilogic_na averaged over
* [3.2, 3.6] ms, the store's current into the macro, the peak current of the NVC switches.
.param voc=2.0 vstore=2.5 tbeam=1m tpd=2.6m pdinit=0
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
.include cells/vmsece_tr.spice
.include benches/harvest_fixture.inc
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece_tr
.tran 1u 3.6m 0 5u
.control
save time v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
.endc
.end
