vddl_late: VDDL up 1 ms after VCHIP, then lost while armed; store at 3.0 V, beam off
* VCHIP and the store come up in the first 10 us with VDDL at 0; VDDL ramps 1 ms later, the
* logic wakes and arms (~0.36 ms), and VDDL falls to 0 at 1.45 ms. Figures (post): the charge
* the store gave the macro from 20 us, the peak currents of the store and of each power
* switch from 0.2 ms (the power-up's own figures apart), LOCK at the end.
.param voc=0 vstore=3.0 tbeam=0 tpd=1 pdinit=0 tpdr=2 nclk=1e6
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
* pivrel 1e-5 on top of the fixture's pivtol: without it the tt run stopped at the CLK edge
* that raises CMPEN in the wake-up ("timestep too small"), as the pd bench did
.option pivrel=1e-5
.param tvddl=1m tvddloff=1.45m
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 1.6m 0 5u
.control
save time v(armed) v(vstore) v(vddl) i(vstp) v(xdut.xana.lock) v(m_vddl) v(m_vdd) v(m_tvddl) v(m_tvddloff) @n.xdut.xana.xpst.xpwr.xs1pp.nsg13_hv_pmos[ids] @n.xdut.xana.xpst.xpwr.xs1pn.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs1np.nsg13_hv_pmos[ids] @n.xdut.xana.xpst.xpwr.xs1nn.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs2.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs3.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xsr.nsg13_hv_pmos[ids]
run
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(armed) v(vstore) v(vddl) i(vstp) v(xdut.xana.lock) v(m_vddl) v(m_vdd) v(m_tvddl) v(m_tvddloff) @n.xdut.xana.xpst.xpwr.xs1pp.nsg13_hv_pmos[ids] @n.xdut.xana.xpst.xpwr.xs1pn.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs1np.nsg13_hv_pmos[ids] @n.xdut.xana.xpst.xpwr.xs1nn.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs2.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xs3.nsg13_hv_nmos[ids] @n.xdut.xana.xpst.xpwr.xsr.nsg13_hv_pmos[ids]
rusage all
.endc
.end
