* vmdiode: voltage-mode active diode VREC -> VSTORE
*
* Common-gate comparator: PMOS MA (diode, source at VSTORE) and MB (source at VREC) share a
* gate; each drain is loaded by an NMOS sink mirrored from IB. MB's sink is 1.1 x MA's, so the
* output OUT rises only when VREC - VSTORE > n Vt ln 1.1 = +4 mV (n Vt = 41 mV): the forward
* turn-off threshold, above the 3 sigma offset (~2.6 mV: PMOS 40x5 um, NMOS 20x10 um). While
* the pass is off a hysteresis sink adds 0.55 x, so it turns on only above ~+20 mV.
* OUT -> inverter on VSTORE -> latch-type shifter to VHI -> NAND(EN) -> pass gate.
* EN (VHI level) low: gate at VHI, bias mirror and OUT to VSS, zero comparator current.
* VMON: VDDL level, high while the pass PMOS is driven on.
* First cut: near the beam-current zero the input ramps only R_pass x dI/dt ~ 0.05 mV/us, so at
* 10 nA the output slews for tens of us after the threshold: the decision lands near the zero
* at typical only (early at ff, late at ss); a faster (higher-current while on) stage is next.
*
* Ports: VREC VSTORE VHI VDDL VSS IB EN VMON
* Junction areas follow the kit's finger formula (z1 = 0.34 um, z2 = 0.38 um).

.subckt vmdiode VREC VSTORE VHI VDDL VSS IB EN VMON
* ---- bias: core sources ~20 nA into IB, a diode-connected NMOS ----
* 40/10 um: two units of the 20/10 um sinks (10 nA each); L = 10 um for matching
XNIB  IB IB VSS VSS sg13_hv_nmos w=40u l=10u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
* EN low: mirror gate to VSS
XNIBE IB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ENB = not EN on VHI
XIEP  ENB EN VHI VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIEN  ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- common-gate pair (own wells on their sources: no body-effect difference) ----
* 40/5 um each: sigma(Vth) 6.4 mV um / sqrt(200 um2) = 0.45 mV
XMA   NA NA VSTORE VSTORE sg13_hv_pmos w=40u l=5u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMB   OUT NA VREC VREC sg13_hv_pmos w=40u l=5u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
* sinks: MA's 10 nA (20/10 um), MB's 11 nA (22/10 um): the designed +4 mV forward threshold
XSA   NA IB VSS VSS sg13_hv_nmos w=20u l=10u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u
XSB   OUT IB VSS VSS sg13_hv_nmos w=22u l=10u ng=2 ad=5.83p as=5.83p pd=34.06u ps=34.06u
* hysteresis sink, 5.5 nA (11/10 um), switched in by H (high while the pass is off):
* turn-on needs n Vt ln 1.65 = ~20 mV
XSH   OUT H SH VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSHM  SH IB VSS VSS sg13_hv_nmos w=11u l=10u ad=3.74p as=3.74p pd=22.68u ps=22.68u
* EN low: OUT held at VSS
XOE   OUT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- output: inverter on VSTORE (OUT swings 0..VREC, VREC ~ VSTORE when on) ----
* strong PMOS, long weak NMOS: trips with OUT a few hundred mV under VSTORE (fast decision),
* and the long NMOS limits the crowbar current
XI1P  H OUT VSTORE VSTORE sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI1N  H OUT VSS    VSS    sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2P  HB H VSTORE VSTORE sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2N  HB H VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- shifter VSTORE -> VHI: cross-coupled PMOS (long, weak) over NMOS inputs ----
XLP1  YB Y  VHI VHI sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLP2  Y  YB VHI VHI sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLN1  YB H  VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN2  Y  HB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- gate driver on VHI: PG = NAND(YB, EN); YB high = conduct ----
XG1P  PG YB VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG2P  PG EN VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG1N  PG YB G1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG2N  G1 EN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- pass PMOS: 12u/0.45u at |Vgs| ~ 2.5 V: ~550 ohm, 31 mV at 56 uA (47 mV at 85 uA) ----
XMP   VSTORE PG VREC NWB sg13_hv_pmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* bulk = max(VREC, VSTORE): two small cross-coupled PMOS
XBW1  NWB VSTORE VREC NWB sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBW2  NWB VREC VSTORE NWB sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- VMON down-shift to VDDL: sg13_hv input devices; VMON = not PG ----
XDP   VMON PG VDDL VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDN   VMON PG VSS  VSS  sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vmdiode
