* vhi: highest-rail selector, VHI = max(VCHIP, VSTORE, VREC)
*
* Each rail reaches VHI through two series sg13_hv_pmos gated by the other two rails: the
* path conducts only when its rail is above both others by |Vtp|. A diode-connected PMOS per
* rail (gate and drain on VHI) and the wells on VHI cover the dead zone when rails are close
* (VHI then sits up to |Vtp| below the top rail, held by the capacitor).
* Hold capacitor: gates served, assumed: pass PMOS of vmdiode (~0.03 pF), SW1P/SW1N PMOS
* and SWR gates in pwr and their driver inputs (~3 pF together): Q ~ 3 pF x 3.3 V = 10 pC;
* 4 x cap_cmim 75 x 75 um = 34 pF (30 pF at wcs), > 10 x the gate it serves.
*
* Ports: VCHIP VSTORE VREC VHI

.subckt vhi VCHIP VSTORE VREC VHI
* VCHIP path: on when VCHIP > VSTORE and VCHIP > VREC (4u/0.45u: ~1 kohm each, nA leakage)
XC1  NC   VSTORE VCHIP VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XC2  VHI  VREC   NC    VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* VSTORE path
XS1  NS   VCHIP  VSTORE VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2  VHI  VREC   NS     VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* VREC path
XR1  NR   VCHIP  VREC  VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XR2  VHI  VSTORE NR    VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* diode-connected PMOS: VHI follows any rail to within |Vtp| in the dead zone (1u: small)
XDC  VHI VHI VCHIP  VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDS  VHI VHI VSTORE VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDR  VHI VHI VREC   VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* hold capacitor, 4 x 8.4 pF. The contract gives vhi no VSS pin: the capacitor returns to
* VCHIP, a low-impedance supply that is always up (AC ground for VHI).
XH1  VHI VCHIP cap_cmim w=75u l=75u
XH2  VHI VCHIP cap_cmim w=75u l=75u
XH3  VHI VCHIP cap_cmim w=75u l=75u
XH4  VHI VCHIP cap_cmim w=75u l=75u
.ends vhi
