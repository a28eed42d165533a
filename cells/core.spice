* core: comparator core of the vmsece macro (IHP SG13G2): peak detector (core_pkd),
* zero-crossing detector (core_zcd), bias distribution with the BIASOK flag (core_bias),
* and the wrapper core with the port order of the interface contract.
* All analog devices are sg13_hv on VCHIP; outputs end in VDDL-powered down-shift inverters
* with sg13_hv input devices. Junction areas: ad = as = W * 0.34 um, pd = ps = 2 (W + 0.34 um)
* for one finger. Matched devices are separate instances.

* ---------------------------------------------------------------------------------------
* core_inv: VCHIP-level static inverter (no standing current).
.subckt core_inv IN OUT VH VSS
XP OUT IN VH VH sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2:1 for a mid-rail trip
XN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum hv switch
.ends core_inv

* core_nand2: VCHIP-level static NAND.
.subckt core_nand2 A B OUT VH VSS
XPA OUT A VH VH sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up A
XPB OUT B VH VH sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up B
XNA OUT A NX VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pull-down, 2x for the stack
XNB NX B VSS VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked pull-down
.ends core_nand2

* core_dsinv: down-shift inverter, VCHIP-level in, VDDL-level out, sg13_hv devices on VDDL.
* The PMOS sees Vsg = VDDL (1.08 V at ss): 4 um wide so that it still drives a stdcell input
* plus ~20 fF in a few ns; with IN at VCHIP its Vgs is positive: off.
.subckt core_dsinv IN OUT VDDL VSS
XP OUT IN VDDL VDDL sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; Vsg only VDDL: wide
XN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; Vgs = VCHIP: small
.ends core_dsinv

* ---------------------------------------------------------------------------------------
* core_bias: IREF diode (the ref sinks ~20 nA from it), CMPEN-gated gate line PBG for every
* PMOS copy, IBV (sources 20 nA into vmdiode), IBN (sinks 20 nA from nvc), BIASOK.
* CMPEN low: PBG at VCHIP, NBD at VSS: every copy off, zero current (the IREF diode still
* carries what the ref sinks while the ref is enabled).
* BIASOK: a 1x PMOS copy pulls K up against a 0.5x NMOS copy taken through the NMOS diode,
* so K rises only once current flows through both mirror polarities; K is held at VSS while
* CMPEN is low.
.subckt core_bias VCHIP VSS VDDL IREF CMPEN PBG NBD IBN IBV BIASOK
XIE CMPEN CMPENB VCHIP VSS core_inv
XD IREF IREF VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode, same unit as the ref's PMOS mirror
XTN IREF CMPEN PBG VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate line switch (no DC current)
XTP IREF CMPENB PBG VCHIP sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate line switch, PMOS half
XPU PBG CMPEN VCHIP VCHIP sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PBG to VCHIP while CMPEN low
XPV IBV PBG VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; IBV, 1:1 copy, 20 nA
XPN NBD PBG VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; feeds the NMOS diode, 20 nA
XND NBD NBD VSS VSS sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; NMOS diode, W/L = 1 (weak inversion)
XNP NBD CMPENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NBD to VSS while CMPEN low
XNN IBN NBD VSS VSS sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; IBN, 1:1 copy, 20 nA
XPK K PBG VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; BIASOK pull-up, 1x
XNK K NBD VSS VSS sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; BIASOK pull-down, 0.5x: K high once both flow
XNKR K CMPENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; K at VSS while CMPEN low
XIK K KB VCHIP VSS core_inv_long
XOK KB BIASOK VDDL VSS core_dsinv
.ends core_bias

* core_inv_long: slow-input inverter with long channels, to bound the crowbar current while
* a nA node crosses mid-rail (~1 uA peak instead of tens of uA).
.subckt core_inv_long IN OUT VH VSS
XP OUT IN VH VH sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound
XN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound, trip near mid-rail
.ends core_inv_long


* ---------------------------------------------------------------------------------------
* core_pkd: peak detector. VREC is attenuated by a capacitive divider to VA (k ~ 0.6), so that
* the PMOS pairs track peaks from 0.1 to 3.0 V with VCHIP at 2.7 V. A tracker charges the track
* node VT up to VA's maximum and holds it; a comparator with a designed offset fires when VA has
* fallen ~7 mV (~12 mV of VREC) below VT; a qualifier allows PEAK only once VT has passed
* ~35 mV (~60 mV of VREC). PKRST clamps VT, VA and VREC to VSS. All tails are CMPEN-gated copies
* of PBG (PBG at VCHIP while CMPEN low: zero current). Wells on the tails; weak inversion
* throughout. NMOS loads at W/L 3 keep the input pairs saturated down to VA ~ 0 at ff 70 C.
.subckt core_pkd VREC VDDL VCHIP VSS PBG PKRST CMPEN PEAK
* -- attenuator: VA = k VREC, k = C1 / (C1 + C2) ~ 0.6 (the input gates add little), so that VA stays below 1.8 V for VREC
*    up to 3.0 V and the PMOS pairs keep their headroom at VCHIP 2.7 V (ss, 0 C); PKRST
*    clamps VA with VREC, so VA starts from VSS with VREC in every half cycle
XCA VREC VA cap_cmim w=42u l=42u ; ~3 pF upper arm
XCB VA VSS cap_cmim w=34u l=34u ; ~1.75 pF lower arm: k = 0.6
* -- tracker: 20 nA tail; excess current of the VT-side device (I_b - I_a > 0 while VA > VT)
*    flows into the diode MD and is mirrored twice onto VT; VA < VT: N collapses, VT holds.
XMT1 TA1 PBG VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 nA tail, 1:1 copy
XMA1 NA VA TA1 TA1 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA input unit 1 of 2: 64 um2 a side for 0.8 mV pair sigma, units for a cross-quad
XMA2 NA VA TA1 TA1 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA input unit 2 of 2
XMB1 N VT TA1 TA1 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT input unit 1 of 2, matched to XMA1
XMB2 N VT TA1 TA1 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT input unit 2 of 2
XNA1 NA NA VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load diode unit 1 of 2: 96 um2 a side (1.0 mV pair sigma)
XNA2 NA NA VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load diode unit 2 of 2
XNB1 N NA VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load copy unit 1 of 2, sinks I_a from N
XNB2 N NA VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load copy unit 2 of 2
XMD N N VSS VSS sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; takes the excess current only
XNE PF N VSS VSS sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirrors it, 1:1
XPF PF PF VCHIP VCHIP sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PMOS diode of the charge mirror
XPG VT PF VCHIP VCHIP sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charges VT at half the excess current: less overshoot, still 3x the fastest beam slew
XCT VT VSS cap_cmim w=25u l=25u ; ~0.9 pF hold: dilutes the kick-back of the input pairs' tails (which follow VA down) to ~2 mV
* -- comparator: fires (C1 high, TB low) when VA < VT - n Vt ln(8/7) ~ 7 mV (n Vt ~ 50 mV here),
*    ~11 mV of VREC; with the tracker's lag it fires 10-20 mV of VREC below the true peak
XMT2 TA2 PBG VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 nA tail
XC1A C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 1 of 7 (32 um2 each)
XC1B C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 2 of 7 (32 um2 each)
XC1C C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 3 of 7 (32 um2 each)
XC1D C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 4 of 7 (32 um2 each)
XC1E C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 5 of 7 (32 um2 each)
XC1F C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 6 of 7 (32 um2 each)
XC1G C1 VA TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VA side unit 7 of 7 (32 um2 each)
XC2A C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 1 of 8: designed offset
XC2B C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 2 of 8
XC2C C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 3 of 8
XC2D C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 4 of 8
XC2E C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 5 of 8
XC2F C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 6 of 8
XC2G C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 7 of 8
XC2H C2 VT TA2 TA2 sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side unit 8 of 8
XCN2A C2 C2 VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load diode unit 1 of 2, 96 um2 a side
XCN2B C2 C2 VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load diode unit 2 of 2
XCN1A C1 C2 VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load copy unit 1 of 2
XCN1B C1 C2 VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u ; load copy unit 2 of 2
XCS1 TB C1 VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; second stage, pulls TB low on firing
XCL1 TB PBG VCHIP VCHIP sg13_hv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 5 nA load (1/4 copy)
XCU1 TB CMPEN VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; TB high (no fire) while CMPEN low
* -- qualifier: QB low once VT > n Vt ln 2 ~ 35 mV (~55 mV of VREC), so peaks from 0.1 V count
XMT3 TA3 PBG VCHIP VCHIP sg13_hv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 5 nA tail
XQ2 Q1 VSS TA3 TA3 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; VSS side, 1 unit
XQ1 Q2 VT TA3 TA3 sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VT side, 2 units: ~35 mV offset
XQN2 Q2 Q2 VSS VSS sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; load diode
XQN1 Q1 Q2 VSS VSS sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; load copy
XQS1 QB Q1 VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; second stage
XQL1 QB PBG VCHIP VCHIP sg13_hv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 5 nA load
XQU1 QB CMPEN VCHIP VCHIP sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; QB high while CMPEN low
* -- CMPEN low: first-stage outputs to VSS, so the second stages stay off against their pull-ups
XIEP CMPEN CMPENB VCHIP VSS core_inv
XC1D0 C1 CMPENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; C1 to VSS while CMPEN low
XQ1D0 Q1 CMPENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; Q1 to VSS while CMPEN low
* -- PKRST clamps (a level)
XKV VT PKRST VSS VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; track to VSS
XKR VREC PKRST VSS VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; VREC to VSS, ~1 kohm: VREC holds only pF
XKA VA PKRST VSS VSS sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; VA to VSS with VREC
* -- output: PEAK = fire AND qualified AND NOT PKRST
XNOR TB QB PKRST PX VCHIP VSS core_nor3_long
XIPX PX PXB VCHIP VSS core_inv
XOPK PXB PEAK VDDL VSS core_dsinv
.ends core_pkd

* core_nor3_long: NOR3 on slow comparator nodes; long channels bound the crowbar current.
.subckt core_nor3_long A B C OUT VH VSS
XPA P1 C VH VH sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, long: crowbar bound; the static input on top
XPB P2 B P1 VH sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XPC OUT A P2 VH sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up; the switching input A next to the output
XNA OUT A VSS VSS sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down A
XNB OUT B VSS VSS sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down B
XNC OUT C VSS VSS sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down C
.ends core_nor3_long

* ---------------------------------------------------------------------------------------
* core_zcd: zero-crossing detector, LXA against VSS, common gate.
* Reference branch: I2 = 4 uA into the diode stack M2c over M2 (12 units, sources on the
* 0.70 kohm rppd ROS) makes VG and the cascode gate VC. Input branch: M1 (10 units, gate VG,
* source on LXA) under the cascode M1c, loaded by the 4 uA copy I1 at A. Weak inversion
* (W/L = 8 a unit). A crosses the second stage's trip when
*   LXA = I2 ROS - n Vt ln(12/10) ~ 2.6 - 5.4 = -2.8 mV at tt (hand estimate):
* the designed offset. With the ~20 ns loop after ZC (logic, level shifter, gate driver to
* the synchronous rectifier's gate at mid-swing), ZC should rise ~20 ns before the inductor
* current's zero. ZC rises at -V_off/slope + t_d after that zero: -V_off/slope spreads the two
* EXT2 slopes (16.4 mV/us at VSTORE 1.8 V, 27.3 mV/us at 3.0 V) apart, and the zcd's own delay
* t_d (~100 ns) pulls both later, so the offset is only as large as needed to bring their
* mean to -20 ns: block bench -51 / +11 ns (1.8 / 3.0 V) at tt.
* Both terms are half those of the earlier -4.9 mV design (13/9 with 1.63 kohm), so their
* corner drifts still cancel: n Vt ln(12/10) rises with temperature and the ff bias current,
* I2 ROS follows the resistor-defined bias (low at ss_cold, high at ff_hot). Block bench trip,
* from the two slopes: -2.5 / -2.5 / -2.4 mV and own delay ~103 / 120 / 89 ns at tt / ss_cold / ff_hot.
* Offset (sigma): M1/M2 7 mV um per device on 320/384 um2: 0.53 mV; I1/I2 mirror 0.2 mV;
* ROS 1.5 % of 2.6 mV: 0.04 mV. 20-sample mismatch at tt: 0.44 mV (27 / 16 ns at 16.4 / 27.3 mV/us).
* ZEN low: the resistor branch is open and PB at VCHIP: zero current; ZC forced to 0 by the NAND.
.subckt core_zcd LXA VDDL VCHIP VSS ZEN ZC
* -- ZEN-gated resistor-defined bias: I = (VCHIP - Vsg) / R = (3.0 - 1.05) / 490 kohm = 4 uA
XPB PB PB VCHIP VCHIP sg13_hv_pmos w=12u l=6u ad=4.08p as=4.08p pd=24.7u ps=24.7u ; bias diode, 72 um2 for mirror matching
XRB1 PB RB1 VSS rhigh w=0.5u l=83u ; 245 kohm, half of R
XRB2 RB1 RB2 VSS rhigh w=0.5u l=83u ; 245 kohm, other half
XSW RB2 ZEN VSS VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ZEN switch, ~1 kohm on
XPU PB ZEN VCHIP VCHIP sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PB to VCHIP while ZEN low
XIZ ZEN ZENB VCHIP VSS core_inv
XVCD VC ZENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; VC to VSS while ZEN low: the clamps' gates off
* -- reference branch
XP2 VC PB VCHIP VCHIP sg13_hv_pmos w=12u l=6u ad=4.08p as=4.08p pd=24.7u ps=24.7u ; I2 = 4 uA, matched to XP1
XM2C VC VC VG VSS sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; cascode diode: VC = VG + Vgs
XM2_1 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 1 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_2 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 2 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_3 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 3 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_4 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 4 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_5 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 5 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_6 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 6 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_7 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 7 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_8 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 8 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_9 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 9 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_10 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 10 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_11 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 11 of 12, W/L 8 for weak inversion, 32 um2 for matching
XM2_12 VG VG RS VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; reference unit 12 of 12, W/L 8 for weak inversion, 32 um2 for matching
XROS RS VSS VSS rppd w=2u l=5.1u ; 0.70 kohm: lifts the reference by I2 R (~2.6 mV at tt), sized for the -20 ns mean ZC lead over both EXT2 slopes; I2 R grows with the bias current (low at ss_cold, high at ff_hot) as n Vt ln(12/10) does, so their difference, the trip, holds over corners
* -- input branch
XP1 A PB VCHIP VCHIP sg13_hv_pmos w=12u l=6u ad=4.08p as=4.08p pd=24.7u ps=24.7u ; I1 = 4 uA
XM1C A VC D1 VSS sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; cascode: keeps M1's drain cap off A, Vds1 = Vds2
XCL1 VCHIP VC D1 VSS sg13_hv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clamp: holds D1 ~0.2 V under VG while LXA is below the trip, so M1 never falls into triode and D1 need not travel
XCL2 VCHIP VC VG VSS sg13_hv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; its replica on the reference side: the same ~60 nA at balance, no offset
XM1_1 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 1 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_2 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 2 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_3 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 3 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_4 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 4 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_5 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 5 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_6 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 6 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_7 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 7 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_8 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 8 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_9 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 9 of 10, W/L 8 for weak inversion, 32 um2 for matching
XM1_10 D1 VG LXA VSS sg13_hv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; input unit 10 of 10, W/L 8 for weak inversion, 32 um2 for matching
* -- second stage: B low while LXA is above the trip
XP3 B PB VCHIP VCHIP sg13_hv_pmos w=12u l=6u ad=4.08p as=4.08p pd=24.7u ps=24.7u ; I3 = 4 uA, flows only while A is high
XM3 B A VSS VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small gate on A
XBD B ZENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; B to VSS while ZEN low: no floating gate on XI1
* -- output: ZC = (LXA above trip) AND ZEN
XI1 B C VCHIP VSS core_inv
XN1 C ZEN D VCHIP VSS core_nand2
XO D ZC VDDL VSS core_dsinv
.ends core_zcd

* ---------------------------------------------------------------------------------------
* wrapper: port order of the interface contract.
.subckt core VREC LXA VDDL VCHIP VSS IREF PKRST ZEN CMPEN PEAK ZC BIASOK IBN IBV
XB VCHIP VSS VDDL IREF CMPEN PBG NBD IBN IBV BIASOK core_bias
XP VREC VDDL VCHIP VSS PBG PKRST CMPEN PEAK core_pkd
XZ LXA VDDL VCHIP VSS ZEN ZC core_zcd
.ends core
