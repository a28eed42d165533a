.subckt vhi VCHIP VSTORE VREC VHI VSS

* SELECTED RAIL
* The comparator below picks VCHIP or VSTORE and closes one of these switches, so VHI sits at
* the top rail even when the two are closer than a threshold.
XPC VHI GC VCHIP VHI sg13_hv_pmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u ; ~150 ohm: refills 15 pC of gate charge in ~10 ns
XPS VHI GS VSTORE VHI sg13_hv_pmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u ; as XPC

* RAIL PATHS
* Each rail also reaches VHI through two series PMOS gated by the other two rails. They bring
* VHI up before the bias runs, and they carry VREC, which tops VSTORE only by the VM diode's drop.
XC1 NC VSTORE VCHIP VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ~1 kohm each, nA leakage
XC2 VHI VREC NC VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS1 NS VCHIP VSTORE VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2 VHI VREC NS VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XR1 NR VCHIP VREC VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XR2 VHI VSTORE NR VHI sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDC VHI VHI VCHIP VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; diodes: VHI within |Vtp| of any rail
XDS VHI VHI VSTORE VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDR VHI VHI VREC VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIAS
* Self-cascode reference on VHI. The N2 units over N1 set NX to about 40 mV, and that
* voltage across the triode XNR with XNB above it sets the current, about 0.3 nA a branch.
XP3 PG PG VHI VHI sg13_hv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror 1:1:1, weak inversion
XP4 NG PG VHI VHI sg13_hv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP5 NB PG VHI VHI sg13_hv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN1 NG NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; unit of the bias and the sinks
XN2A PG NG NX VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; K = 4 units
XN2B PG NG NX VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2C PG NG NX VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2D PG NG NX VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB NB NB NX VSS sg13_hv_nmos w=0.5u l=50u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; L sets the current
XNR NX NB VSS VSS sg13_hv_nmos w=0.5u l=50u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* START-UP
* S starts at VSS with VHI, so XK1 and XK2 kick both gate nodes until the mirror copy XK3 has
* charged S to within |Vtp| of VHI. Then the kick carries no current.
XK1 NG S VHI VHI sg13_hv_pmos w=0.5u l=50u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: kick below ~1 uA
XK2 NB S VHI VHI sg13_hv_pmos w=0.5u l=50u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XK3 S PG VHI VHI sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCS S VSS cap_cmim w=10u l=10u ; 150 fF: S stays low while VHI ramps

* COMPARATOR
* Common-gate pair, each PMOS in its own well on its source. OUT rises when VSTORE passes VCHIP
* by about 20 mV, since XSH adds half a sink while VCHIP is selected, and falls again when VSTORE
* is 10 mV under VCHIP.
XMA NA NA VCHIP VCHIP sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 16 um2: sigma ~1.6 mV
XMB OUT NA VSTORE VSTORE sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSA1 NA NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 2 units
XSA2 NA NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSB1 OUT NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 2 units
XSB2 OUT NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSH OUT H SH VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hysteresis, on while VCHIP is selected
XSHM SH NG VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit

* SWITCH CONTROL
* OUT moves at nA, so the first inverter is long to keep its crowbar current small. Two NAND
* gates in a latch release one switch before they close the other.
XI1P H OUT VHI VHI sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1N H OUT VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2P HB H VHI VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2N HB H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XGC1 GC H VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; GC = NAND(H, GS)
XGC2 GC GS VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGC3 GC H GCM VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGC4 GCM GS VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGS1 GS HB VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; GS = NAND(HB, GC)
XGS2 GS GC VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGS3 GS HB GSM VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGS4 GSM GC VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* HOLD CAPACITOR
* It returns to VSS. Returned to VCHIP it lifted VHI with VCHIP's ramp over a precharged store.
XH1 VHI VSS cap_cmim w=75u l=75u ; 4 x 8.4 pF: 10 x the gate charge it serves
XH2 VHI VSS cap_cmim w=75u l=75u
XH3 VHI VSS cap_cmim w=75u l=75u
XH4 VHI VSS cap_cmim w=75u l=75u
.ends vhi
