pdrel: whole circuit, PD asserted on the VM plateau and released, Voc = 2.0 V, VSTORE = 2.5 V
* PD rises at 2.05 ms in the first half cycle's VM conduction (a forced extraction, then
* parked) and falls at 2.3 ms; the wake-up must arm the macro again and the next beam period
* must hold two extractions and no FAULT. Figures (post harvest, window [3.45, 7.45] ms).
* CLK runs through the wake-up after the release (ARMED again at ~2.70 ms) and stops at 2.82 ms.
.param voc=2.0 vstore=2.5 tbeam=0.45m tpd=2.05m pdinit=0 tpdr=2.3m nclk=92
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
