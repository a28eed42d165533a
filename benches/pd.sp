pd: PD asserted on the VM plateau (Voc = 2.0 V, VSTORE = 2.5 V), then settled power-down
* The 1.2 V logic supply's current includes the synthesised sequencer as the kit's stdcell
* transistors (below). PD rises at 2.05 ms, in the VM conduction of the first half cycle; the
* macro must extract once, then park. Figures (post): ichip_na and ilogic_na averaged over
* [2.65, 3.05] ms, the store's current into the macro, the peak current of the NVC switches.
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
.include build/logic/seq_stdcell.spice
.include benches/harvest_fixture.inc
* pivrel 1e-5 on top of the fixture's pivtol: with the fixture's settings alone this bench
* stopped at tt at CMPEN's rise ("timestep too small", node CMPENH, 129.7 us); the sparse solver's
* pivot choice there is the difference (docs/failures.md)
.option pivrel=1e-5
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
* The sequencer's synthesised netlist as the kit's stdcell transistors (seq_logic_tr, generated
* by `make logic`), on the macro's VDDL and held in the power-down state: RSTN pulsed low at
* the start, PD high, CLK stopped low, the flags at their parked levels (PARK forces both NVC
* switches on, so POLP = POLN = 1; PEAK, VMON, ZC and BIASOK low). Its static current adds to
* the VDDL current of the macro's buffers, down-shifts and shifter inputs, which d_cosim's
* model of the same logic does not draw. (Connected to the macro's own nets, with the clock
* running, its ~10 ps internal edges stalled the run.) Outputs: a buf_1 input each (2.5 fF).
VLRST lrst_s 0 PWL(0 0 20u 0 20.02u {vddl})
RLRST lrst_s LRSTN 1k
RLPD VDDL LPD 1k
RLCLK LCLK 0 1k
RLPP VDDL LPOLP 1k
RLPN VDDL LPOLN 1k
XLOG VDDL 0 LRSTN LPD LCLK 0 0 0 LPOLP LPOLN 0
+ L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 seq_logic_tr
CL1 L1 0 2.5f
CL2 L2 0 2.5f
CL3 L3 0 2.5f
CL4 L4 0 2.5f
CL5 L5 0 2.5f
CL6 L6 0 2.5f
CL7 L7 0 2.5f
CL8 L8 0 2.5f
CL9 L9 0 2.5f
CL10 L10 0 2.5f
CL11 L11 0 2.5f
CL12 L12 0 2.5f
CL13 L13 0 2.5f
CL14 L14 0 2.5f
CL15 L15 0 2.5f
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
