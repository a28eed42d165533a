protect: whole circuit, Voc = 3.0 V, VSTORE = 3.0 V from a SECE start, two beam periods
* Figures: vp_peak_v = peak |V_P - V_N| over the two periods from the beam start at 0.45 ms;
* max V(LXB), min V(LXA), V(LXA) - V(VHI).
.param voc=3.0 vstore=3.0 tbeam=0.45m tpd=1 pdinit=0 tpdr=2 nclk=1e6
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
.tran 1u 8.45m 0 5u
.include benches/harvest_control.inc
.end
