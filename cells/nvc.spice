* nvc: active negative voltage converter for the beam (VP, VN -> VREC, VSS)
*
* Cross-coupled sg13_hv_pmos pair lifts the high terminal to VREC; each terminal has an
* sg13_hv_nmos switch to VSS. A switch is SET by its common-gate comparator when its drain
* dips below VSS (trip designed at about -55 mV: x4 current ratio in weak inversion,
* n*Vt = 41 mV), held by a reset-dominant latch on VCHIP until NRST goes low. PARK forces
* both switches on. EN low: bias mirrors and comparator outputs forced off, zero bias current.
* The low terminal reaches the trip only while VREC is held near VSS (PKRST until a POL is set):
* the high terminal then conducts through its PMOS and the beam current pulls the low one down.
* Left floating, the terminals split Cp's voltage by their parasitic capacitances, whose nA of
* common-mode current the comparator's 40 nA load can supply: the low terminal stalls at -40 mV.
* POLP/POLN: VDDL-level, high = that terminal's switch is on (the terminal is the low one).
*
* Ports: VP VN VREC VCHIP VDDL VSS IB EN NRST PARK POLP POLN
* Junction areas follow the kit's finger formula (z1 = 0.34 um, z2 = 0.38 um).

* ---- one side: comparator, latch, gate driver, down-shift ----------------------------------
* X: the terminal; XB: the other terminal; VBN: comparator gate bias; IB: PMOS mirror gate
.subckt nvc_side X VCHIP VDDL VSS IB VBN EN NRST PARK POL G
* common-gate comparator: source at the terminal, gate at VBN (diode of 4/4 at 20 nA).
* Half the width of the diode and twice its current in the load: trips at dVgs = n Vt ln 4.
XMC   CP  VBN X   VSS sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* load: 40 nA, 2 x the 20 nA reference (L = 8 um for matching and output resistance)
XML   CP  IB  VCHIP VCHIP sg13_hv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* EN low: hold the comparator output high (no trip)
XMEN  CP  EN  VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* first inverter: long channels limit the crowbar current while CP moves slowly (< 1 uA)
XI1P  TRIP CP VCHIP VCHIP sg13_hv_pmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1N  TRIP CP VSS   VSS   sg13_hv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* SN = NAND(TRIP, NRST): the set is gated by NRST, so the latch is reset-dominant
XS1P  SN TRIP VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2P  SN NRST VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1N  SN TRIP S1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2N  S1 NRST VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Q = NAND(SN, QB)
XQ1P  Q SN VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQ2P  Q QB VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQ1N  Q SN Q1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQ2N  Q1 QB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* QB = NAND(NRST, Q)
XB1P  QB NRST VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2P  QB Q VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1N  QB NRST B1 VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2N  B1 Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ONB = NOR(Q, PARK): PARK forces the switch on whatever the latch holds
XN1P  N1 Q VCHIP VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2P  ONB PARK N1 VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1N  ONB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2N  ONB PARK VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* gate driver at VCHIP level: ~1.1 pF switch gate in a few ns (p 8u: ~0.8 kohm, n 4u)
XGP   G ONB VCHIP VCHIP sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XGN   G ONB VSS   VSS   sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* down-shift to VDDL: sg13_hv input devices take the 0/VCHIP input; POL = not ONB
XDP   POL ONB VDDL VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDN   POL ONB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends nvc_side

.subckt nvc VP VN VREC VCHIP VDDL VSS IB EN NRST PARK POLP POLN
* ---- bias: IB is the diode of the PMOS mirror; core sinks ~20 nA from it ----
* 4/8 um: weak inversion at 20 nA, L = 8 um for mirror matching
XMIB  IB IB VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* EN low pulls the mirror gate to VCHIP: every mirror off
XMIBE IB EN VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1:1 copy into the comparators' gate-bias diode (20 nA)
XMB   VBN IB VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gate-bias diode, 4/4 um: twice the comparator device's width (sets the trip ratio)
XMBD  VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* EN low: gate bias to VSS, the comparators cannot conduct
XMBE  VBN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ENB = not EN (VCHIP level)
XIEP  ENB EN VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIEN  ENB EN VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- power devices ----
* cross-coupled PMOS: 80u/0.45u at |Vgs| = 2.5 V: ~85 ohm, 7 mV at 85 uA; well on VREC
XPP   VREC VN VP VREC sg13_hv_pmos w=80u l=0.45u ng=8 ad=16.7p as=16.7p pd=93.34u ps=93.34u
XPN   VREC VP VN VREC sg13_hv_pmos w=80u l=0.45u ng=8 ad=16.7p as=16.7p pd=93.34u ps=93.34u
* switches to VSS: 480u/0.45u at Vgs = 3 V: ~3 ohm, 25 mV at the 8 mA extraction current
XSP   VP GP VSS VSS sg13_hv_nmos w=480u l=0.45u ng=48 ad=92.7p as=92.7p pd=508.5u ps=508.5u
XSN   VN GN VSS VSS sg13_hv_nmos w=480u l=0.45u ng=48 ad=92.7p as=92.7p pd=508.5u ps=508.5u
* ---- comparators and latches ----
XCP VP VCHIP VDDL VSS IB VBN EN NRST PARK POLP GP nvc_side
XCN VN VCHIP VDDL VSS IB VBN EN NRST PARK POLN GN nvc_side
.ends nvc
