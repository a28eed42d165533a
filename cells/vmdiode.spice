.subckt vmdiode VREC VSTORE VHI VDDL VSS IB EN VMON

* BIAS
XNIB  IB IB VSS VSS sg13_hv_nmos w=40u l=10u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; core's 20 nA, L 10 um for the mirrors
XSD   NC IB VSS VSS sg13_hv_nmos w=20u l=10u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; half of IB: 10 nA for the gate lines
XMD   NA NA VSTORE VSTORE sg13_hv_pmos w=15u l=2u ad=5.1p as=5.1p pd=30.68u ps=30.68u ; W/L of the pair, small area for a fast gate line
XMD2  NC NC NA VSTORE sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well on VSTORE: drops more than the cascodes need

* ENABLE
* EN low cuts every branch but leaves NA and DA floating, so that they hold their levels
* through an extraction and the comparator is ready again within microseconds.
XIEP  ENB EN VHI VHI sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIEN  ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNIBE IB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors off
XNCE  NC EN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascodes off
XOE   OUT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XX2E  X2 EN VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XZPE  Z ENB ZPD VSTORE sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; Z held low: the pass stays off as EN rises

* INPUT PAIR
* Both wells sit on VSTORE, so MB's current follows VREC - VSTORE as exp(dV / Vt), a factor
* n steeper than with its well on its source.
XMA   CA NA VSTORE VSTORE sg13_hv_pmos w=60u l=8u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; 10 nA, deep weak inversion, 480 um2 for matching
XMB   CB NA VREC VSTORE sg13_hv_pmos w=60u l=8u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; matched to MA
XCA   DA NC CA VSTORE sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; equal drain voltages for MA and MB
XCB   OUT NC CB VSTORE sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; hides MB's drain from OUT
XDA   DA DA VSS VSS sg13_hv_nmos w=8u l=100u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 800 um2 for matching, narrow for a small drain
XSB   OUT DA VSS VSS sg13_hv_nmos w=8.72u l=100u ad=2.9648p as=2.9648p pd=18.12u ps=18.12u ; 1.09 x MA's current: the forward threshold

* HYSTERESIS
* The sink comes from IB and not from DA, so that it holds the pass off while DA is still
* settling after the bias comes up.
XSH   OUT ZB SH VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSHM  SH IB VSS VSS sg13_hv_nmos w=25u l=10u ad=8.5p as=8.5p pd=50.68u ps=50.68u ; 12.5 nA: turn-on near +22 mV

* CURRENT COMPARATOR
* DC takes MB's excess over SB, M2 copies it 10 times against P2's 2 nA, so X2 rises once the
* excess falls below 0.2 nA (2 % of MA's current, part of the forward threshold).
XDC   OUT OUT VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one unit: small load on OUT
XM2   M2D OUT VSS VSS sg13_hv_nmos w=10u l=1u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u ; 10 units of DC's size
XM2C  X2 VDDL M2D VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode: no Miller charge from X2 into OUT
XP2   X2 NA VSTORE VSTORE sg13_hv_pmos w=6u l=4u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 2 nA

* DECISION
* Z falls fast once X2 passes an NMOS threshold. ZK joins Z's pull-up only while ZB is low,
* a Schmitt action that makes both edges snap. The inverters are long to bound the crowbar
* current on Z's slow rise.
XZN   Z X2 VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZP   ZPD NA VSTORE VSTORE sg13_hv_pmos w=9u l=4u ad=3.06p as=3.06p pd=18.68u ps=18.68u ; 3 nA
XZK   ZK NA VSTORE VSTORE sg13_hv_pmos w=18u l=4u ad=6.12p as=6.12p pd=36.68u ps=36.68u ; 6 nA
XZKS  Z ZB ZK VSTORE sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBP   ZB Z VSTORE VSTORE sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak: low trip
XBN   ZB Z VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCP   ZBB ZB VSTORE VSTORE sg13_hv_pmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound
XCN   ZBB ZB VSS VSS sg13_hv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound

* SHIFTER TO VHI
XLP1  YB Y VHI VHI sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak cross-coupled pair
XLP2  Y YB VHI VHI sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLN1  YB ZB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN2  Y ZBB VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* GATE DRIVER: PG = NAND(YB, EN)
XG1P  PG YB VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG2P  PG EN VHI VHI sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG1N  PG YB G1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XG2N  G1 EN VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PASS DEVICE
XMP   VSTORE PG VREC NWB sg13_hv_pmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; ~550 ohm at |Vgs| 2.5 V, 31 mV at 56 uA
XBW1  NWB VSTORE VREC NWB sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well to the higher of VREC and VSTORE
XBW2  NWB VREC VSTORE NWB sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VMON DOWN-SHIFT
XDP   VMON PG VDDL VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDN   VMON PG VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vmdiode
