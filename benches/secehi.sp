secehi: whole circuit, Voc = 1.3 V, VSTORE = 3.0 V (SECE with VREC peaks near 2.6 V), beam from 0.45 ms, CLK stopped after ARMED
* Figures: gain over the second beam period, extractions and FAULTs per period. VREC's peaks
* reach ~2.6 V, above what the pkd's input pairs follow at VCHIP 2.7 V without its attenuator
* (review R13).
.param voc=1.3 vstore=3.0 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=14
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
