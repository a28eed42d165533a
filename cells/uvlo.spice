.subckt uvlo VDDL VCHIP VSS LOCK LOCKB

* REFERENCE
* Self-cascode current reference, about 1 nA a branch with no resistor. XMP3/XMP4 put
* Ut ln 16 across XMP1, which the self-cascode XMP1/XMP2 turns into a current near its
* specific current. XMP2 has twice XMP1's W/L, so the loop needs a ratio of 5 against the
* pair's 16 and settles in moderate inversion, where mismatch moves it little.
XMP3 PG PG VCHIP VCHIP sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; PTAT pair unit, weak inversion
XMP4 ND PG X VCHIP sg13_hv_pmos w=32u l=2u ng=16 ad=6.1p as=6.7p pd=38u ps=43u ; 16 units of XMP3
XMP1A X1 SG VCHIP VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; MP1 is 0.3/60 in six segments
XMP1B X2 SG X1 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP1C X3 SG X2 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP1D X4 SG X3 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP1E X5 SG X4 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP1F X SG X5 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP2A Y1 SG X VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; MP2 is 0.3/30 in three segments
XMP2B Y2 SG Y1 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMP2C SG SG Y2 VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XND ND ND VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 5 um2 per mirror device for matching
XNA PG ND VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB SG ND VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* START-UP
* S starts at VSS on a dead VCHIP, so XMS1 pulls the loop out of its zero state. XMS2 then
* charges S to VCHIP and XMS1 turns off with no standing current.
XMS2 S PG VCHIP VCHIP sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of XMP3
XCS S VSS cap_cmim w=5u l=5u ; ~37 fF: the kick lasts tens of us
XMS1 ND S VCHIP VCHIP sg13_hv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; long: kick below 1 uA

* COMPARATOR
* SR sits about 0.2 V below ND (XNF follows it in deep weak inversion), so the sense stack
* switches near one NMOS threshold plus that offset. The threshold then follows the hv NMOS
* threshold, as the lsup pull-downs do, with a fixed margin above them.
XNF VCHIP ND SR VSS sg13_hv_nmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215u ps=226u ; 4000 x ND's W/L
XNK1 SR ND VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; SR sink, 2 x the reference current
XNK2 SR ND VSS VSS sg13_hv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNS1 XC VDDL NS1 VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; sense stack 0.3/60
XNS2 NS1 VDDL NS2 VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNS3 NS2 VDDL NS3 VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNS4 NS3 VDDL NS4 VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNS5 NS4 VDDL NS5 VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNS6 NS5 VDDL SR VSS sg13_hv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XPP XC PG VCHIP VCHIP sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; load, half the reference current
XPW H Y VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; switch on the rail side: no charge kick into XC
XPH XC PG H VCHIP sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hysteresis, a quarter more while locked

* OUTPUT
* XC is coupled to VCHIP so that LOCK rises with a dead VCHIP before the reference runs.
* The first inverter switches low (weak PMOS) so that the nA load lifts XC far enough quickly.
XCX XC VCHIP cap_cmim w=3u l=3u ; ~14 fF, about 60 % of XC
XYP Y XC VCHIP VCHIP sg13_hv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak: low trip, crowbar of a few uA
XYN Y XC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XAP A Y VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; two more gains sharpen LOCK
XAN A Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBP LOCKB A VCHIP VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 12 gates, LOCK's stage and the route
XBN LOCKB A VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLP LOCK LOCKB VCHIP VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 24 gates and the route
XLN LOCK LOCKB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends uvlo
