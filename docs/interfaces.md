# vmsece block interfaces

The contract between the cells of the macro: ports, in the order of each `.subckt` line, their
levels and their loads. Each cell is one file `cells/NAME.spice`; subcircuits inside a file are
named `NAME_*` so that no two files collide. Every MOS line gives w, l, ad, as, pd, ps (ng where
fingered); resistors and capacitors are the kit's (rppd, rhigh, rsil, cap_cmim). Estimated wire
loads sit in the top (`cells/vmsece.spice`), never inside a leaf cell.

## Supplies and levels

| name | value | note |
|---|---|---|
| VCHIP | 3.0 V (2.7 to 3.3) | analog supply; sg13_hv devices |
| VDDL | 1.2 V (1.08 to 1.32) | logic supply; kit stdcells (sg13_lv) |
| VSTORE | 1.8 to 3.0 V | the store, 47 uF |
| VHI | max(VCHIP, VSTORE, VREC) | made by the vhi cell; for gates that must switch the beam and store nodes |
| VSS | 0 | substrate |

Logic levels: "VCHIP-level" is 0/VCHIP, "VHI-level" 0/VHI, "VDDL-level" 0/VDDL. Every
comparator output that reaches the logic ends in a VDDL-powered inverter whose input devices
are sg13_hv (the down-shift). Every logic output reaches the analog through a kit stdcell
buffer (transistors, on VDDL) and an lsup level shifter.

## Cells and ports

| cell | ports | levels and roles |
|---|---|---|
| nvc | VP VN VREC VCHIP VDDL VSS IB EN NRST PARK POLP POLN | cross-coupled sg13_hv_pmos VP,VN -> VREC; two sg13_hv_nmos switches VP->VSS, VN->VSS. Each switch is SET by a common-gate comparator when its drain dips below VSS (tens of mV) and held by a latch until NRST goes low. IB: core sinks the NVC bias (20 nA typical) from it, so IB is a diode-connected sg13_hv_pmos to VCHIP inside nvc. EN, NRST, PARK: VCHIP-level inputs; EN high biases the comparators (EN low: zero current); NRST low clears both latches; PARK high forces both switches on whatever the latches hold. POLP, POLN: VDDL-level outputs; POLP high = the VP switch is on (VP is the low terminal). |
| vmdiode | VREC VSTORE VHI VDDL VSS IB EN VMON | common-gate comparator VREC vs VSTORE drives the pass PMOS VREC->VSTORE (bulk = max(VREC, VSTORE)); gate driver on VHI. IB: core sources the bias (20 nA typical) into it, so IB is a diode-connected sg13_hv_nmos to VSS inside vmdiode. EN: VHI-level input; EN low forces the pass gate to VHI and zero comparator current (the 20 nA into IB still flows to VSS); the gate lines then float and hold, so after an extraction the comparator is ready at once, while after a long EN-low time (wake-up) it needs up to 0.5 ms (ss_cold) before its forward threshold is right. VMON: VDDL-level output, high while the pass PMOS conducts. Forward turn-off threshold VREC - VSTORE = +2.9 mV at tt (2.6-3.3 mV over the corners, 3 sigma offset 0.8 mV), turn-on about +26 mV. The comparator draws its branch currents from VSTORE and VREC: 51 nA in all at tt over a VM half cycle, IB included. |
| core | VREC LXA VDDL VCHIP VSS IREF PKRST ZEN CMPEN PEAK ZC BIASOK IBN IBV | three subcircuits core_pkd, core_zcd, core_bias in one file and a wrapper core. IREF: ref sinks the reference current from it (IREF is a diode-connected sg13_hv_pmos to VCHIP in core_bias). PKRST, ZEN, CMPEN: VCHIP-level inputs. CMPEN high biases pkd and the bias mirrors (low: zero current). PKRST high clamps the track capacitor and VREC to VSS. ZEN high biases the zcd's output branches (the zcd's current is drawn only while ZEN is high); ZC = 0 while ZEN is low. PEAK, ZC, BIASOK: VDDL-level outputs. PEAK high when VREC has turned down by about 25 mV from the held maximum, and only after the held value has passed about 100 mV. ZC high while LXA is above the trip point (a few mV below VSS, a designed offset that cancels the loop's mean delay), low below it. BIASOK high once the mirrored reference current flows. IBN: core sinks the nvc bias from it. IBV: core sources the vmdiode bias into it. |
| ref | VCHIP VSS PDH IREF | nanoamp beta multiplier with start-up kick; PDH is a VCHIP-level input, high = power-down with zero current; starts from a dead VCHIP. IREF sinks about 20 nA from core's diode-connected PMOS. |
| vhi | VCHIP VSTORE VREC VHI VSS | highest-rail selector. A comparator with about 20 mV of hysteresis closes a switch from VCHIP or from VSTORE to VHI, so VHI is the higher of the two even when they are closer than a threshold. VREC reaches VHI through series PMOS only when it is a threshold above both, and it stays at most the VM diode's drop above VSTORE otherwise. Its own nA bias starts with VHI and draws 1.5-5 nA in all. The hold capacitor (34 pF to VSS) is at least 10 x the gate charge it serves. |
| uvlo | VDDL VCHIP VSS LOCK LOCKB | VDDL under-voltage lockout on VCHIP (the VDDL-good detector). LOCK (VCHIP-level) is high and LOCKB low while VDDL is below the threshold, from a dead VCHIP on; LOCKB is also low while VCHIP itself is down. Its own nA reference (no resistor) biases a comparator whose threshold follows the hv NMOS threshold, as the shifters' pull-downs do: the falling threshold stays above the VDDL at which a released shifter follows its input, the rising one below VDDL's lowest level, with its thresholds about 80 mV apart on 0.1 V/ms VDDL ramps; that gap includes the comparator's delay, so the static hysteresis is smaller. Supply current 3 to 5.4 nA from VCHIP with VDDL up or absent. |
| lsup | IN VDDL VH VSS OUT OUTB LOCK0 LOCK1 LOCK0B LOCK1B | VDDL-level IN to 0/VH; no static current; defined under PD. LOCK0 high with LOCK0B low forces OUT low, LOCK1 high with LOCK1B low forces OUT high, whatever IN and VDDL do (IN or the inner inverted input is pulled to VSS). LOCK0, LOCK1 are VCHIP-level; LOCK0B, LOCK1B swing 0/VCHIP and their PMOS sit on VH, so a shifter on VHI stays parked while VCHIP is down. An unused pair is tied off (LOCKx to VSS, LOCKxB to VH). |
| drvn, drvp | IN VH VSS OUT | tapered drivers for the power switches' gates. |
| drvr | IN LXB VH VSS OUT | SWR's gate driver, IN high = SWR on (OUT low). The pull-up lets go as IN rises, and OUT is pulled down as soon as LXB passes an NMOS threshold (SW2 has let go), or ~20 ns after IN rises in any case. OUT returns to VH within 2-3 ns of IN falling. LXB carries 0.2 pF of sense gate. |
| pwr | VP VN LXA LXB VSTORE VHI VSS G1PN G1PP G1NN G1NP G2 G3 GR | SW1P and SW1N: transmission gates VP->LXA and VN->LXA (PMOS gate and well on VHI); SW2 LXB->VSS; SW3 LXA->VSS (about 20 ohm, the zcd's sense resistor); SWR LXB->VSTORE, dynamic bulk. |
| seq | RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK -> REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT | rtl/seq.sv, synthesised to sg13g2_stdcell and run through d_cosim with Verilator; VDDL-level. |

The top, cells/vmsece.spice, holds the power stage (the lsup shifters, drivers and switches of
SW1P, SW1N, SW2, SW3 and SWR, with their wire loads) as one subcircuit, vmsece_pwr (VP VN LXA
LXB VSTORE VCHIP VHI VDDL VSS SW1P SW1N SW2 SW3 SWR GR LOCK LOCKB), so that its block bench holds the same
instances. GR, SWR's gate, is a port because the benches take the flyback's end from it.

## VDDL lockout

While VDDL is below its threshold, or VCHIP is still coming up, uvlo holds every shifter at the
level that RSTN low gives, so that the power stage stays parked whichever supply comes up first
and whenever VDDL is lost. The logic is not involved: its outputs are not defined without VDDL.
When VDDL returns, LOCK falls and each shifter follows its input again.

| shifter | control | rail | parked level | lock ports (LOCK0 LOCK1 LOCK0B LOCK1B) |
|---|---|---|---|---|
| XLREF | REFEN (OUTB is PDH) | VCHIP | 0 | LOCK VSS LOCKB VCHIP |
| XLCMP | CMPEN | VCHIP | 0 | LOCK VSS LOCKB VCHIP |
| XLVM | VMEN | VHI | 0 | LOCK VSS LOCKB VHI |
| XLZEN | ZEN | VCHIP | 0 | LOCK VSS LOCKB VCHIP |
| XLPK | PKRST | VCHIP | 1 | VSS LOCK VCHIP LOCKB |
| XLNR | NRST | VCHIP | 0 | LOCK VSS LOCKB VCHIP |
| XLPA | PARK | VCHIP | 1 | VSS LOCK VCHIP LOCKB |
| XL1P, XL1N | SW1P, SW1N | VHI | 0 | LOCK VSS LOCKB VHI |
| XL2, XL3 | SW2, SW3 | VCHIP | 1 | VSS LOCK VCHIP LOCKB |
| XLR | SWR | VHI | 0 | LOCK VSS LOCKB VHI |

## Sequencer behaviour

- RSTN low (asynchronous, no clock needed): parked. PARK=1, NRST=0, SW2=SW3=1, SW1P=SW1N=SWR=0,
  ZEN=0, VMEN=0, CMPEN=0, REFEN=0, PKRST=1, ARMED=0, VM=0, FAULT=0; counters cleared.
- PD high, settled: the same parked outputs.
- PD low (wake-up): REFEN=1 at once; CMPEN after 4 CLK; PARK=0 and VMEN=1 when 12 CLK have
  passed and BIASOK is high; NRST=1 and ARMED=1 on the next CLK edge, so that the kick of PARK's
  release on both beam terminals has passed before the NVC latches leave reset: IDLE.
- IDLE: SW2=SW3=1 (inductor parked), SW1P=SW1N=SWR=0, ZEN=0, VMEN=1. PKRST=1 until exactly one
  of POLP, POLN is high, then PKRST=0 until the extraction. After every extraction (the old
  low terminal's latch is kept through EXT2 and is stale) and whenever both POLP and POLN are
  high (a missed half cycle): PKRST=1, no trigger, and NRST=0 from the next CLK rising edge for
  one CLK period; then the next half cycle's low terminal sets its latch. VM=1 once VMON is seen high in this
  half cycle. Trigger: with VM=1, VMON falling; else PEAK rising while PKRST=0 and exactly one
  POL is high (PEAK is blanked while VMON is high). The trigger starts EXT1.
- EXT1: VMEN=0, SW3=0, SW2=1, SW1N=POLP, SW1P=POLN (the high terminal goes to LXA), ZEN=1,
  PKRST=0. A VM trigger, like PEAK, needs exactly one POL high. A falling ZC counts only after ZC was seen high in EXT1; it starts EXT2.
- EXT2: SW1P=SW1N=0, SW3=1, SW2=0, SWR=1, ZEN=1, NRST=1 (the old low terminal's NVC switch
  holds that terminal at VSS while SW3 takes the inductor current), PKRST=1. ZC high (a level)
  ends it: IDLE (SWR=0, SW2=1, ZEN=0, VM=0), with the latches cleared on the next CLK as above.
- Time-out: EXT1 plus EXT2 lasting over 2 rising CLK edges ends in IDLE with the inductor
  parked, NRST=0 for one CLK period, PKRST=1, FAULT=1 until the next extraction starts.
- PD rising while armed: in IDLE with exactly one POL high and PKRST=0 (Cp charged), one forced
  extraction first; in EXT1 or EXT2, the extraction finishes; then parked outputs, and only
  then REFEN=0 and CMPEN=0. In IDLE with PKRST=1, parked at once.
- A missing CLK leaves the macro parked and unarmed. No delays in RTL.
