growup: whole circuit, the beam growing from rest to Voc = 1.0 V over its first period, VSTORE = 2.5 V, CLK running
* The beam's current grows linearly from zero over the first 4 ms, so the first half cycles
* are too small for a PEAK and can leave both NVC latches set (a missed half cycle). Figures
* (post harvest): extractions and FAULTs in the second beam period [3.45, 7.45] ms.
.param voc=0 vstore=2.5 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=1e6
.param vocg=1.0 tgrow=4m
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
* the growing beam, in parallel with the fixture's (idle) one
BGROW VN VP I = time < {tbeam} ? 0 : {2*3.14159265358979*fp*cp*vocg}*min(1, (time - {tbeam})/{tgrow})*sin({2*3.14159265358979*fp}*(time - {tbeam}))
VMVOCG m_vocg 0 {vocg}
XDUT VP VN LXA LXB VSTORE VCHIP VDDL 0 CLK PD RSTN ARMED VM FAULT vmsece
.tran 1u 7.45m 0 5u
.include benches/harvest_control.inc
.end
