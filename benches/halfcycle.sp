halfcycle: whole circuit, Voc = {voc} (0.6 V), VSTORE = {vstore}, beam from 0.45 ms, CLK stopped after ARMED
* Figure: energy_pct = energy stored per half cycle as a share of 2 Cp Voc^2, the worst of
* the two half cycles of the second beam period ([3.45, 5.45] and [5.45, 7.45] ms).
.param voc=0.6 vstore=1.8 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=14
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
