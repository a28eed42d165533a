# vmsece datasheet (first cut)

VM-SECE piezoelectric harvester macro on IHP SG13G2: one beam (Cp = 18 nF, fP = 250 Hz) into a
47 uF store through an off-chip 2.2 mH inductor. Every figure below names its run and its view.
The view "schematic" below is the cells' schematics (estimated wire loads, junction areas on
every device) with the drawn core's extracted netlist (C only) in place of the core's schematic
wherever a bench holds the core; the area is the drawn core's (**extracted layout**); "model" is the
Verilog-A model (model/vmsece.va) with its parameters from the same corner's block runs. Corners: tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, 0 C, resistors and capacitors
wcs), ff_hot (ff, 3.3 V, 70 C, bcs); VDDL 1.2 V +-10 % with them.

Run for every figure unless said: `signoff sim signoff/vmsece.toml BENCH` at all three corners
(2026-12-23, a clean clone of commit b4a25ee; the sequencer's change since acts in no run of
these benches, docs/failures.md "Logic flow"), read from its run folders spec/BENCH/CORNER.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VP, VN | analog | peak \|VP - VN\| 3.09 V at Voc 3.0 V (bench protect, ss_cold) | beam terminals |
| LXA, LXB | analog | LXA down to -0.16 V (protect, ss_cold); LXB up to 3.28 V (protect, ff_hot) once the supplies are up, under the 3.3 V devices' 3.6 V | off-chip inductor, 2.2 mH |
| VSTORE | analog | 1.8 .. 3.0 V | store, 47 uF off chip |
| VCHIP | supply | 2.7 .. 3.3 V | analog supply |
| VDDL | supply | 1.08 .. 1.32 V | logic supply |
| VSS | ground | | |
| CLK | in | VDDL | 32.768 kHz: wake-up count and time-out only |
| PD | in | VDDL | high = power-down |
| RSTN | in | VDDL | low = parked, asynchronous, needs no CLK |
| ARMED, VM, FAULT | out | VDDL | armed; voltage mode this half cycle; last extraction timed out |

## Wake-up sequence

RSTN high and PD low: REFEN rises at once and the reference starts; CMPEN (comparator biases)
follows 4 CLK periods later; once 12 CLK periods have passed and BIASOK (the mirrored reference
current flows) is high, a CLK edge releases PARK (the NVC switches, both on until then, open)
and enables the VM diode, and the next CLK edge releases the NVC latches (NRST) and raises
ARMED: IDLE. The first extraction follows at the beam's next peak. Without CLK the macro stays
parked and unarmed; once armed it needs no CLK edge to harvest (CLK serves the time-outs).

| figure (bench wakeup: PD released at 100 us, Voc 1.0 V, VSTORE 2.5 V) | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| reference within 5 % of its final value after PD release (limit 500 us) | 121.5 us | 121.6 us | 121.4 us | schematic |
| ARMED after PD release (limit 500 us): 13 CLK periods | 395.9 us | 395.9 us | 395.9 us | schematic |
| reference current, settled | 20.3 nA | 13.6 nA | 35.3 nA | schematic |
| extractions after ARMED in the run / FAULTs | 1 / 0 | 1 / 0 | 1 / 0 | schematic |
| reference from a dead VCHIP (bench deadstart: VCHIP at 90 % to within 5 %) | 10.0 us | 10.3 us | 0 us | schematic |

## Power-down behaviour

PD rising while armed: in IDLE with Cp charged, one forced extraction first; in an extraction,
the extraction finishes; then the parked outputs (NVC switches on, inductor parked on SW2 and
SW3), and only then the reference and the comparator biases go off. In IDLE with Cp not
charged, parked at once. PD falling: the wake-up sequence above.

| figure (bench pd: PD raised at 2.05 ms on the VM plateau, Voc 2.0 V, VSTORE 2.5 V; currents averaged over [2.65, 3.05] ms) | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| VCHIP current in power-down (limit 100 nA) | 5.3 nA | 4.3 nA | 26.8 nA | schematic |
| VDDL current in power-down, the synthesised logic as the kit's stdcell transistors (reported) | 14.8 nA | 1.0 nA | 484 nA | schematic |
| current from the store into the macro in power-down | 0.048 nA | 0.0035 nA | 3.1 nA | schematic |
| extractions after PD rose (one forced) / ARMED at the end | 1 / 0 | 1 / 0 | 1 / 0 | schematic |

The bench stops CLK once armed: PD's entry, the forced extraction and the park need no CLK
edge. Runs of pd, wakeup and pdrel: at commit 50909c6 (the sequencer and these benches as
now). The VCHIP current in power-down carries uvlo (3-5 nA, it stays on to hold the shifters
parked) and vhi's selector (1.5-5 nA) besides the parked cells' leakage.

## Net power after quiescent draw

P_STORE is the power into the 47 uF store over the second beam period (it already carries the
extractions' losses); the macro's own draw is the mean VCHIP current times VCHIP plus the mean
VDDL current times VDDL over the same period. Net = P_STORE - VCHIP I_CHIP - VDDL I_DDL.

| figure (bench sece: Voc 1.0 V, VSTORE 2.5 V, second beam period) | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| P_STORE | 13.19 uW | 12.83 uW | 13.19 uW | schematic |
| VCHIP x mean VCHIP current | 1.01 uW (0.336 uA) | 0.62 uW (0.228 uA) | 1.91 uW (0.579 uA) | schematic |
| VDDL x mean VDDL current | 0.004 uW | 0.0004 uW | 0.134 uW | schematic |
| net power | 12.18 uW | 12.22 uW | 11.15 uW | schematic |
| net power / P_FAR (4.5 uW) | 2.71 | 2.71 | 2.48 | schematic |

The sece bench stops CLK just after ARMED (harvesting needs no CLK edge). The VDDL current
carries the d_cosim sequencer's output buffers and the analog cells' VDDL parts only (the sequencer's own flops are an event-driven model in this bench), so the logic's
clocked current is not in it; bench pd gives its static part.

## The model

The model (model/vmsece.va, compiled by OpenVAF with `make model`) is cycle-averaged and
event-free. A half cycle swings Cp by 2 Voc from the residual left by the last extraction.
Once the swing passes VSTORE plus the NVC drop, the rest goes to the store in voltage mode.
The trigger comes late by the detector timing error, and the extraction moves what is left on
Cp with the transfer efficiency. Two half cycles make a period:

    Vpk   = 2 Voc - Vres
    Vcl   = VSTORE + Vdrop
    E_vm  = VSTORE Cp (Vpk - Vcl)  if Vpk > Vcl, else 0;  Vext = min(Vpk, Vcl)
    Vext  = Vext - Voc (1 - cos(2 pi fP tdet))
    P     = 2 fP (E_vm + eta Cp Vext^2 / 2),   P_net = P - VCHIP Iq

The model returns P as a current P/VSTORE into the store's node and as the voltages of two
output nodes (P and P_net). The bench `model` (measure/model_bench.py) takes the five parameters
from block runs at each corner and compares the model's P_STORE at Voc 1.0 V, VSTORE 2.5 V,
fP 250 Hz with one whole-circuit run (the deck of bench sece) at the same corner. The bench
`modelpar` makes the same block runs alone, for the row model_transfer (eta at least 64 %),
which the planted fault sw2_dropped_zero (SW2 drawn at a tenth of its width: eta 54.6-58.7 %)
must fail:

| parameter | block run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Vdrop: \|V_P\| over VSTORE as VM conduction ends | vmd | 2.34 mV | 1.77 mV | 2.86 mV |
| Vres: Cp after EXT1, the peak's polarity positive | blk_pwr, Cp from 2.0 V into 2.5 V | 3.82 mV | 31.67 mV | -6.72 mV |
| eta: store energy over Cp (2 Voc)^2 / 2 | blk_pwr | 77.93 % | 76.08 % | 78.66 % |
| tdet: PEAK's lag after a 2.0 V peak, as time | pkd, window of 2.0 V | 129.0 us | 133.7 us | 134.7 us |
| Iq: mean VCHIP current | pkd (core, reference), vmd, nvc, blk_vhi, core_zcd (ZEN's share) | 346.5 nA | 232.9 nA | 590.3 nA |

| figure (Voc 1.0 V, VSTORE 2.5 V) | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| P_STORE, model | 13.69 uW | 12.97 uW | 13.94 uW | model |
| P_STORE, whole circuit | 13.19 uW | 12.83 uW | 13.19 uW | schematic |
| model error (row model_agreement, limit 10 %) | 3.79 % | 1.10 % | 5.66 % | model |
| net power, model | 12.65 uW | 12.34 uW | 11.99 uW | model |

Run: the bench model in CI's run of commit 29ea914 (`bash .ci/run` on a clean clone,
2026-12-23); `signoff sim signoff/vmsece.toml model` at the three corners on the tree of
d2d19ca gave the same figures. tdet stands for the pkd's whole lag (its tracker and comparator), 20.5-22.3 mV below a
2.0 V peak. Iq leaves out the shifters' and drivers' switching charge and the logic. Against the
whole circuit's mean VCHIP current (bench sece at tt, 0.336 uA) it reads 0.347 uA, 3 % high.

The model charges the store from 1.8 to 3.0 V with the typical parameters (`make charge`,
model/typical_params.txt from the bench at tt):

| Voc (V) | 1.8 to 3.0 V (s) | view |
|---|---|---|
| 0.6 | 27.5 | model |
| 1.0 | 9.86 | model |
| 2.0 | 2.53 | model |

![charging record](img/charge.png)

P_STORE against Voc at three VSTORE settings, with the whole-circuit runs at tt of the same CI
run as points (`make pstore`). The model lies within 1 % of vmsece (54.48 uW at Voc 2.0 V,
VSTORE 2.5 V) and protect (110.7 uW at Voc 3.0 V, VSTORE 3.0 V), 3.8 % over sece and 4.8 % over
secehi (22.09 uW against 23.16 uW at Voc 1.3 V, VSTORE 3.0 V):

![P_STORE against Voc](img/pstore.png)

## Area

Only the core is drawn: core_pkd, core_zcd and core_bias, by layout/core.py from the kit's
PCells (picture: docs/img/core_layout.png). The other blocks have no layout, so their area is
an estimate from their devices (`make area`, scripts/area.py): each MOS as its fingers with
contacted source and drain and gate ends, each MIM capacitor and resistor with a 1 um ring,
each kit standard cell and the synthesised sequencer at their Liberty areas, all times 2 for
spacing, wells, guard rings and wires.

| block | instances | device area (um^2) | estimate (um^2) | view |
|---|---|---|---|---|
| drvn | 4 | 1081 | 2162 | schematic, estimated |
| drvp | 2 | 1206 | 2412 | schematic, estimated |
| drvr | 1 | 915 | 1830 | schematic, estimated |
| lsup | 12 | 812 | 1623 | schematic, estimated |
| nclr | 1 | 631 | 1262 | schematic, estimated |
| nvc | 1 | 1924 | 3848 | schematic, estimated |
| pwr | 1 | 2777 | 5554 | schematic, estimated |
| ref | 1 | 2088 | 4176 | schematic, estimated |
| seq_cosim (the sequencer's kit output buffers) | 1 | 109 | 218 | schematic, estimated |
| uvlo | 1 | 1040 | 2081 | schematic, estimated |
| vhi | 1 | 24777 | 49554 | schematic, estimated |
| vmdiode | 1 | 4563 | 9126 | schematic, estimated |
| seq (stdcells, Yosys with the typical Liberty) | 1 | 1432 | 2863 | synthesised netlist, estimated |
| core (drawn, bounding box) | 1 | | 18312 | extracted layout |
| macro, without pads | | | 105020 | estimated |

The estimate counts vhi's 4 hold capacitors (75 x 75 um each, 23,716 um^2 with their rings,
47,432 um^2 doubled) beside the devices. A MIM capacitor sits between the top metals, so drawn
over other devices they would take up to 45 % off the macro's estimate.

| figure | value | view |
|---|---|---|
| core, bounding box | 18312 um^2 (91.2 x 200.9 um) | extracted layout |
| wiring capacitance of the core (figure core.wiring_fF) | 1057 fF | extracted layout |

Run: `signoff run signoff/core.toml -j 2` on the layout drawn for the redesigned core_pkd
(figure core.area_um2; DRC, LVS and the core's zcd_lead row passed at all three corners),
2026-12-22. The core grew from 14814 um^2 with the pkd's attenuator capacitors, its 15
comparator units and the spacing kept around C1, N, VA and VT. The estimate: `make area`,
2026-12-23, on the cells of commit 29ea914.
