pd: PD asserted on the VM plateau (Voc = 2.0 V, VSTORE = 2.5 V), then settled power-down
* PD rises at 2.05 ms, in the VM conduction of the first half cycle; the macro must extract
* once, then park. Figures (measure/pd_bench.py, which runs this deck and pd_logic.sp):
* ichip_na and the macro's own VDDL current averaged over [2.65, 3.05] ms, the store's current
* into the macro; ilogic_na adds the VDDL current of the sequencer's stdcell transistors, which
* d_cosim's model of the logic does not draw, from pd_logic.sp (the same state, supply and
* window, in a run of its own: beside the macro it made each time point ~3.5 times as costly).
* CLK stops just after ARMED: PD's entry, its forced extraction and the park need no CLK edge.
.param voc=2.0 vstore=2.5 tbeam=0.45m tpd=2.05m pdinit=0 tpdr=2 nclk=14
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
* pivrel 1e-5 on top of the fixture's pivtol: with the fixture's settings alone this bench
* stopped at tt at CMPEN's rise ("timestep too small", node CMPENH, 129.7 us); the sparse solver's
* pivot choice there is the difference (docs/failures.md)
.option pivrel=1e-5
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 3.05m 0 5u
.control
save time v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
rusage time
.endc
.end
