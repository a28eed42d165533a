* vmsece: the macro's top level. It reads like the block diagram: the beam terminals VP, VN
* through the NVC to VREC, the VM diode into VSTORE, the peak and zero-crossing detectors
* with their bias mirror (core), the reference, the highest-rail selector, the power switches
* with their shifters and drivers, and the sequencer (synthesised netlist through d_cosim).
* The leaf cells are supplied by the bench (signoff provides their netlists); this file holds
* only their instances, the wiring and the estimated wire loads (CW*, ideal capacitors that
* stand for routing and pad parasitics; the leaf cells hold none).
* Pins: VP VN (beam), LXA LXB (off-chip inductor), VSTORE, VCHIP, VDDL, VSS, CLK, PD, RSTN
* (asynchronous reset, low = parked), ARMED VM FAULT (VDDL-level flags).
.include cells/seq_cosim.spice
.subckt vmsece VP VN LXA LXB VSTORE VCHIP VDDL VSS CLK PD RSTN ARMED VM FAULT
XANA VP VN LXA LXB VSTORE VCHIP VDDL VSS PEAK VMON ZC POLP POLN BIASOK
+ REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR vmsece_ana
XSEQ VDDL VSS RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK
+ REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT seq_cosim
* estimated wire loads of the logic interface: 10 fF each (about 50 um of Metal2)
CWO1 REFEN VSS 10f
CWO2 CMPEN VSS 10f
CWO3 VMEN VSS 10f
CWO4 ZEN VSS 10f
CWO5 PKRST VSS 10f
CWO6 NRST VSS 10f
CWO7 PARK VSS 10f
CWO8 SW1P VSS 10f
CWO9 SW1N VSS 10f
CWO10 SW2 VSS 10f
CWO11 SW3 VSS 10f
CWO12 SWR VSS 10f
CWPK PEAK VSS 10f
CWZC ZC VSS 10f
CWVMN VMON VSS 10f
CWPP1 POLP VSS 10f
CWPN1 POLN VSS 10f
CWBOK BIASOK VSS 10f
.ends vmsece

* Everything but the sequencer: the analog blocks, shifters, drivers and switches, with the
* logic interface as ports (VDDL-level comparator flags out, VDDL-level controls in).
.subckt vmsece_ana VP VN LXA LXB VSTORE VCHIP VDDL VSS PEAK VMON ZC POLP POLN BIASOK
+ REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR
* ---- beam side: NVC, VM diode, highest rail
XNVC VP VN VREC VCHIP VDDL VSS IBN CMPENH NRSTH PARKH POLP POLN nvc
XVMD VREC VSTORE VHI VDDL VSS IBV VMENH VMON vmdiode
XVHI VCHIP VSTORE VREC VHI VSS vhi
* ---- detectors, bias and reference
XCORE VREC LXA VDDL VCHIP VSS IREF PKRSTH ZENH CMPENH PEAK ZC BIASOK IBN IBV core
XREF VCHIP VSS PDH IREF ref
* ---- VDDL under-voltage lockout: LOCK (and LOCKB, low) holds every shifter at its parked
*      level (the level that RSTN low gives) while VDDL is below its threshold
XUV VDDL VCHIP VSS LOCK LOCKB uvlo
* ---- level shifters for the analog controls (VDDL -> VCHIP, or VHI where the gate must
*      hold off a node that can rise above VCHIP); the LOCK port sets the parked level
XLREF REFEN VDDL VCHIP VSS REFENH PDH LOCK VSS LOCKB VCHIP lsup
XLCMP CMPEN VDDL VCHIP VSS CMPENH CMPENB LOCK VSS LOCKB VCHIP lsup
XLVM VMEN VDDL VHI VSS VMENH VMENB LOCK VSS LOCKB VHI lsup
XLZEN ZEN VDDL VCHIP VSS ZENH ZENB LOCK VSS LOCKB VCHIP lsup
XLPK PKRST VDDL VCHIP VSS PKRSTH PKRSTB VSS LOCK VCHIP LOCKB lsup
XLNR NRST VDDL VCHIP VSS NRSTS NRSTB LOCK VSS LOCKB VCHIP lsup
* ---- NVC latches' clear: the logic's NRST, and a pulse at every ZEN fall (no CLK edge needed)
XNCL NRSTB ZENH VCHIP VSS NRSTH nclr
XLPA PARK VDDL VCHIP VSS PARKH PARKB VSS LOCK VCHIP LOCKB lsup
* ---- power stage: shifters, drivers and switches
XPST VP VN LXA LXB VSTORE VCHIP VHI VDDL VSS SW1P SW1N SW2 SW3 SWR GR LOCK LOCKB vmsece_pwr
* ---- estimated wire loads: logic nets 10 fF (about 50 um of Metal2), shifted control nets
*      30 fF (150 um), VREC and VHI 300 fF (long analog routes), pins 1 pF (pad and ESD)
CWREC VREC VSS 300f
CWVHI VHI VSS 300f
CWPP VP VSS 1p
CWPN VN VSS 1p
CWST VSTORE VSS 1p
CWIB IBN VSS 30f
CWIV IBV VSS 30f
CWIR IREF VSS 30f
CWE1 CMPENH VSS 30f
CWE2 NRSTH VSS 30f
CWE3 PARKH VSS 30f
CWE4 PKRSTH VSS 30f
CWE5 ZENH VSS 30f
CWE6 VMENH VSS 30f
CWE7 PDH VSS 30f
CWLK LOCK VSS 60f
CWLKB LOCKB VSS 60f
.ends vmsece_ana

* The power stage on its own, so that its block bench holds the same instances: the shifters,
* drivers and switches of SW1P, SW1N, SW2, SW3 and SWR with their wire loads. GR, SWR's gate,
* is a port because the benches take the flyback's end from it.
.subckt vmsece_pwr VP VN LXA LXB VSTORE VCHIP VHI VDDL VSS SW1P SW1N SW2 SW3 SWR GR LOCK LOCKB
XL1P SW1P VDDL VHI VSS S1PH S1PB LOCK VSS LOCKB VHI lsup
XL1N SW1N VDDL VHI VSS S1NH S1NB LOCK VSS LOCKB VHI lsup
XL2 SW2 VDDL VCHIP VSS S2H S2B VSS LOCK VCHIP LOCKB lsup
XL3 SW3 VDDL VCHIP VSS S3H S3B VSS LOCK VCHIP LOCKB lsup
XLR SWR VDDL VHI VSS SRH SRB LOCK VSS LOCKB VHI lsup
* ---- gate drivers. Non-overlap by the timing stage of each driver (transistor delays):
*  SW1 turns on ~20 ns after SW3 is off and off ~20 ns after SW3 is on (both edges slow);
*  SW3 is fast both ways; SW2 is fast off and ~5 ns slow on. SWR (drvr) turns on as soon as
*  LXB leaves VSS after SW2's release, and off fast.
XD1PN S1PH VHI VSS G1PN drvn ln1=20u lp1=20u
XD1PP S1PH VHI VSS G1PP drvp ln1=20u lp1=20u
XD1NN S1NH VHI VSS G1NN drvn ln1=20u lp1=20u
XD1NP S1NH VHI VSS G1NP drvp ln1=20u lp1=20u
XD2 S2H VCHIP VSS G2 drvn ln1=20u
XD3 S3H VCHIP VSS G3 drvn
XDR SRH LXB VHI VSS GR drvr
XPWR VP VN LXA LXB VSTORE VHI VSS G1PN G1PP G1NN G1NP G2 G3 GR BR pwr
* ---- estimated wire loads: gate nets 50 fF, LX pins 1 pF (pad and ESD)
CWLA LXA VSS 1p
CWLB LXB VSS 1p
CWG1 G1PN VSS 50f
CWG2 G1PP VSS 50f
CWG3 G1NN VSS 50f
CWG4 G1NP VSS 50f
CWG5 G2 VSS 50f
CWG6 G3 VSS 50f
CWG7 GR VSS 50f
* SWR's n-well (BR) to the substrate, which the MOS model leaves out: 80 fingers of 10 um at
* ~1.1 um pitch in a well of ~90 x 12 um (~1,100 um^2, ~200 um of edge); with the kit's well
* junction data (its isolation well to substrate, 70 aF/um^2 and 471 aF/um at 0 V) 0.17 pF at
* 0 V, ~0.08 pF at 2.5 V. Without it BR floated on junction charge alone between LXB and
* VSTORE, and two or three of the 20 zcd samples at ff_hot, VSTORE 1.8 V, stopped with
* "timestep too small" in EXT2.
CWBR BR VSS 0.15p
.ends vmsece_pwr
