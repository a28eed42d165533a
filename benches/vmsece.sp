vmsece: whole circuit, Voc = 2.0 V, VSTORE = 2.5 V, beam from 0.45 ms, second period [3.45, 7.45] ms (VM-SECE), CLK running
* Figures: gain = P_STORE / (Cp fP Voc^2) over the second beam period, extractions and
* FAULTs per period, LX and V_P stress, residual on Cp per extraction, mean VCHIP current.
.param voc=2.0 vstore=2.5 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=1e6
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
