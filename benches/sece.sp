sece: whole circuit, Voc = 1.0 V, VSTORE = 2.5 V (SECE only), beam from 0.45 ms, second period [3.45, 7.45] ms, CLK stopped after ARMED
* Figures: pstore_uw over the second beam period, ichip_ua (mean VCHIP current over it),
* extractions and FAULTs per period, LX and V_P stress. CLK stops just after ARMED: the
* harvest must go on with no CLK edge (review R14).
.param voc=1.0 vstore=2.5 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=14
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
.include benches/harvest_control.inc
.end
