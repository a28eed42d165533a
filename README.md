# vmsece: VM-SECE piezoelectric harvester macro on IHP SG13G2

`vmsece` is a power-down-capable hard macro on IHP SG13G2 that harvests one piezoelectric
beam (Cp = 18 nF, 250 Hz) into a 47 uF store. An active negative voltage converter (NVC)
rectifies the beam; a reconfigurable voltage-mode / synchronous-electrical-charge-extraction
(VM-SECE) interface then conducts straight into the store once |V_P| reaches V_STORE (VM) and
extracts the charge left on Cp through an off-chip 2.2 mH inductor at each peak (SECE). Its
headline: stored power of at least 1.8 times the ideal full-wave rectifier's, Cp fP Voc^2.
Every analog block is hand-written SPICE on the kit's sg13_hv devices; the peak and
zero-crossing detectors and their bias (the core) are drawn and extracted; a SystemVerilog
sequencer, synthesised to sg13g2_stdcell, runs in the loop through ngspice's d_cosim.

## Block diagram

    VP ─┬─ nvc ─ VREC ─ vmdiode ──────────────────────── VSTORE ── C_STORE 47 uF
    VN ─┘   │      └─ core.pkd (attenuator, tracker, comparator)  │
            │ POLP/POLN ── nclr (latch clear at ZEN's fall)      │
        pwr: SW1P/SW1N ─ LXA ─ L 2.2 mH (off chip) ─ LXB ─ SWR ┘,  SW2 (LXB-VSS)
             SW3 (LXA-VSS, the sense resistor) ── core.zcd (LXA vs VSS) ── ZC
    ref ── core.bias ── comparator biases (IBN, IBV, BIASOK)
    vhi: VHI = max(VCHIP, VSTORE, VREC), switched by a nA comparator
    seq (rtl/seq.sv -> sg13g2_stdcell -> d_cosim) ── stdcell buffers ── lsup ── drvn/drvp/drvr ── gates
    uvlo (VDDL lockout on VCHIP) ── parks every lsup while VDDL is low

Pins: VP VN (beam), LXA LXB (inductor), VSTORE, VCHIP (2.7-3.3 V), VDDL (1.2 V), VSS, CLK
(32.768 kHz, for the wake-up and the time-outs only), PD (high = power-down), RSTN (low =
parked, asynchronous), ARMED, VM, FAULT. Cell ports and the sequencer's behaviour:
docs/interfaces.md; datasheet: docs/datasheet.md; design review: doc/design_review.rst;
design failures met on the way: docs/failures.md.

## Results

Every row of signoff/vmsece.toml (the specification's rows from its locked copy, then the
project's own from the design review, doc/design_review.rst), with its worst figure, where it
fell, its margin to the limit and the view. Every figure comes from CI's run of commit d070a0c
(`bash .ci/run` on a clean clone, empty HOME, 2026-12-25, its
build/signoff/vmsece/spec/values.csv, the same file as that of CI's run of 3bc4738 the same
morning), except three: vmdiode_mismatch, nvc_mismatch and
nvc_trip_deep, which CI's run judges at tt alone (signoff/pending, mismatch_corners), give their
worst over every corner from `signoff sim signoff/vmsece.toml vmd nvc --corner ss_cold,ff_hot`
at commit b4a25ee (their blocks are unchanged since; the vmd and nvc decks have since gained
prints and two zero-volt probes for the model, and were not rerun at those corners). The zcd
statistic is mean +- 3 sample standard deviations of error_ns, as signoff prints it; the
per-corner table below comes from the same samples' post.log files.

View "schematic, core extracted": the cells' schematics (estimated wire loads, junction areas
on every device) with the drawn core's extracted netlist (C only) in place of its schematic;
"schematic": a block bench without the core; "model": the Verilog-A model (model/vmsece.va)
with its parameters from the same corner's block runs (bench model, docs/datasheet.md). CI's own run
(`bash .ci/run`) judges the same rows, the three mismatch rows above at tt only.

| row | bench | what | limit | worst | where | margin | view |
|---|---|---|---|---|---|---|---|
| function_typical | vmsece | gain P_STORE/(Cp fP Voc^2), VM-SECE, Voc 2.0 V, VSTORE 2.5 V, tt | >= 1.8 | 3.026 | tt | 1.226 | schematic, core extracted |
| function_corners | vmsece | the same at every corner | >= 1.8 | 2.997 | ss_cold | 1.197 | schematic, core extracted |
| pstore_voc1 | sece | P_STORE, Voc 1.0 V, VSTORE 2.5 V | >= 8.1 uW | 12.83 uW | ss_cold | 4.729 uW | schematic, core extracted |
| pstore_voc1_stretch | sece | the same, stretch (2.5 x P_FAR), tt | >= 11.25 uW | 13.19 uW | tt | 1.939 uW | schematic, core extracted |
| vp_peak_voc3 | protect | peak abs(V_P - V_N), Voc 3.0 V, VSTORE 3.0 V, two periods from a SECE start | <= 3.3 V | 3.087 V | ss_cold | 0.2134 V | schematic, core extracted |
| energy_voc0p6 | halfcycle | energy to the store a half cycle / 2 Cp Voc^2, Voc 0.6 V, VSTORE 1.8 and 3.0 V | >= 35 % | 72.28 % | ff_hot vstore=1.8 | 37.28 % | schematic, core extracted |
| energy_voc0p4_stretch | halfcycle | the same at Voc 0.4 V, stretch, tt | >= 15 % | 71.99 % | tt voc=0.4 | 56.99 % | schematic, core extracted |
| zcd_flyback_end | zcd | flyback end minus inductor-current zero, mean +- 3 sigma of 20 samples, VSTORE 1.8 and 3.0 V | >= -200, <= 200 ns | -127.7 ns | ff_hot vstore=1.8, 3sigma of 20 samples | 72.34 ns | schematic, core extracted |
| ichip_voc1 | sece | mean VCHIP current, Voc 1.0 V, tt | <= 1 uA | 0.336 uA | tt | 0.664 uA | schematic, core extracted |
| ipd | pd | VCHIP current in power-down | <= 100 nA | 26.8 nA | ff_hot | 73.2 nA | schematic, core extracted |
| logic_leakage | pd | VDDL current in power-down, reported (no limit) | none | 457.1 nA | ff_hot | (reported) | schematic, core extracted |
| ref_settle | wakeup | reference within 5 % after PD release | <= 500 us | 121.6 us | ss_cold | 378.4 us | schematic, core extracted |
| armed | wakeup | first extraction armed after PD release | <= 500 us | 395.9 us | ss_cold | 104.1 us | schematic, core extracted |
| ref_deadstart | deadstart | reference from a dead VCHIP | <= 500 us | 10.34 us | ss_cold | 489.7 us | schematic, core extracted |
| ref_loop | refloop | DC gain of the reference's positive loop | <= 0.8 | 0.4308 | ff_hot | 0.3693 | schematic |
| model_agreement | model | abs(P_STORE model - whole circuit) / whole circuit, Voc 1.0 V, VSTORE 2.5 V | <= 10 % | 5.657 % | ff_hot | 4.343 % | model against schematic, core extracted |
| model_transfer | modelpar | the model's transfer efficiency from blk_pwr (planted fault sw2_dropped_zero; bench model in the run of 29ea914) | >= 64 % | 76.08 % | ss_cold | 12.08 % | schematic |
| logic_bench | logic | self-checking logic bench failures (RTL and netlist) | <= 0 | 0 | tt | 0 | RTL, netlist |
| logic_reset | logic | unknown outputs after reset with CLK stopped | <= 0 | 0 | tt | 0 | RTL, netlist |
| flow_route | flow | detailed-routing violations | <= 0 | 0 | tt | 0 | routed netlist |
| flow_antenna | flow | antenna violations | <= 0 | 0 | tt | 0 | routed netlist |
| flow_setup_slow | flow | setup slack, slow corner, 5 % derate | >= 0 ns | 298 ns | tt | 298 ns | routed netlist |
| flow_hold_slow | flow | hold slack, slow corner | >= 0 ns | 0.3526 ns | tt | 0.3526 ns | routed netlist |
| flow_setup_fast | flow | setup slack, fast corner | >= 0 ns | 299.1 ns | tt | 299.1 ns | routed netlist |
| flow_hold_fast | flow | hold slack, fast corner | >= 0 ns | 0.1094 ns | tt | 0.1094 ns | routed netlist |
| vmsece_extractions | vmsece | extractions in period 2 (R1, R7) | >= 2, <= 2 | 2 | tt | 0 | schematic, core extracted |
| vmsece_faults | vmsece | FAULTs in period 2 | <= 0 | 0 | tt | 0 | schematic, core extracted |
| sece_extractions | sece | extractions in period 2, CLK stopped after ARMED (R14) | >= 2, <= 2 | 2 | tt | 0 | schematic, core extracted |
| sece_faults | sece | FAULTs in period 2, CLK stopped | <= 0 | 0 | tt | 0 | schematic, core extracted |
| vmsece_lxb | vmsece | max V(LXB) once the supplies are up (R16) | <= 3.6 V | 2.883 V | ff_hot | 0.717 V | schematic, core extracted |
| sece_lxb | sece | max V(LXB) (R16) | <= 3.6 V | 2.88 V | ff_hot | 0.7197 V | schematic, core extracted |
| protect_lxb | protect | max V(LXB) (R16) | <= 3.6 V | 3.275 V | ff_hot | 0.325 V | schematic, core extracted |
| pwr_lxb | blk_pwr | max V(LXB), the power stage alone, one extraction | <= 3.6 V | 3.475 V | ff_hot vstore=3.0 | 0.1253 V | schematic |
| pwr_handover | blk_pwr | energy from the store at EXT2's start | <= 36 pJ | 15.9 pJ | tt vstore=3.0 | 20.1 pJ | schematic |
| pwr_idle_store | blk_pwr | the store's IDLE current into the power stage (R12) | <= 10 nA | 3.897 nA | ff_hot vstore=3.0 | 6.103 nA | schematic |
| vddl_lock_rise | blk_vddl | VDDL at which the lockout releases (R15) | <= 0.98 V | 0.9229 V | ss_cold | 0.05709 V | schematic |
| vddl_lock_fall_margin | blk_vddl | falling threshold over a released shifter's follow level | >= 0.03 V | 0.06376 V | ss_cold | 0.03376 V | schematic |
| vddl_lock_hysteresis | blk_vddl | lockout threshold gap on 0.1 V/ms ramps (includes the comparator's delay) | >= 40 mV | 77.92 mV | ff_hot | 37.92 mV | schematic |
| vddl_lock_dropout | blk_vddl | VDDL lost to every shifter locked | <= 100 us | 50.41 us | ss_cold | 49.59 us | schematic |
| vddl_lock_deadstart | blk_vddl | LOCK / VCHIP from a dead VCHIP | >= 0.9 | 0.9999 | ff_hot | 0.09989 | schematic |
| vddl_lock_parked | blk_vddl | VHI shifter parked low while locked (share of VHI) | >= -0.05, <= 0.05 | 2.207e-06 | ff_hot | 0.05 | schematic |
| vddl_lock_parked_high | blk_vddl | VCHIP shifter parked high while locked (shortfall) | >= -0.05, <= 0.05 | 0.0002597 | ff_hot | 0.04974 | schematic |
| vddl_relock_parked | blk_vddl | VHI shifter parked again on a falling VDDL | >= -0.05, <= 0.05 | 1.07e-08 | ff_hot | 0.05 | schematic |
| vddl_relock_parked_high | blk_vddl | VCHIP shifter parked again on a falling VDDL | >= -0.05, <= 0.05 | -1.552e-08 | ff_hot | 0.05 | schematic |
| vddl_free_follow | blk_vddl | VHI shifter follows once released | >= -0.05, <= 0.05 | 0 | tt | 0.05 | schematic |
| vddl_free_follow_low | blk_vddl | VCHIP shifter follows once released | >= -0.05, <= 0.05 | 1.07e-08 | ff_hot | 0.05 | schematic |
| vddl_lock_iq_on | blk_vddl | lockout current, VDDL up | <= 6 nA | 5.361 nA | ff_hot | 0.6393 nA | schematic |
| vddl_lock_iq_off | blk_vddl | lockout current, VDDL absent | <= 6 nA | 4.374 nA | ff_hot | 1.626 nA | schematic |
| vddl_late_loss | vddl_late | store charge, VDDL 1 ms late then lost while armed (R15) | >= -1, <= 1 nC | 0.02186 nC | ff_hot | 0.9781 nC | schematic, core extracted |
| vddl_late_store_peak | vddl_late | store current, largest 1 us mean | <= 2 uA | 1.329 uA | ss_cold | 0.6714 uA | schematic, core extracted |
| vddl_late_swr | vddl_late | SWR current, largest 1 us mean | <= 1 uA | 4.125e-05 uA | tt | 1 uA | schematic, core extracted |
| vddl_late_sw1 | vddl_late | SW1P/SW1N current | <= 1 uA | 0.001802 uA | ff_hot | 0.9982 uA | schematic, core extracted |
| vddl_late_sw2 | vddl_late | SW2 current | <= 1 uA | 0.007953 uA | ff_hot | 0.992 uA | schematic, core extracted |
| vddl_late_sw3 | vddl_late | SW3 current | <= 1 uA | 0.009425 uA | ff_hot | 0.9906 uA | schematic, core extracted |
| vddl_late_armed | vddl_late | ARMED after VDDL's late rise (the sequencer model counts CLK while VDDL is absent; on the chip the count starts with VDDL, so it arms later) | <= 500 us | 75.75 us | ss_cold | 424.3 us | schematic, core extracted |
| vddl_late_locked | vddl_late | LOCK / VCHIP after VDDL is lost | >= 0.9 | 1 | tt | 0.1 | schematic, core extracted |
| pkd_range | pkd | PEAK below each VREC peak, peaks 0.1-3.0 V at VCHIP's corner (R13) | <= 25 mV | 24.19 mV | ff_hot | 0.81 mV | schematic, core extracted |
| pkd_early | pkd | PEAKs before a peak | <= 0 | 0 | tt | 0 | schematic, core extracted |
| pkd_missed | pkd | peaks with no PEAK | <= 0 | 0 | tt | 0 | schematic, core extracted |
| pkd_tracker | pkd | tracker step overshoot (R19) | >= -2, <= 3.5 mV | 2.133 mV | ff_hot | 1.367 mV | schematic, core extracted |
| pkd_step_fires | pkd | PEAKs on the flat top after the step | <= 0 | 0 | tt | 0 | schematic, core extracted |
| growup_extractions | growup | extractions in period 2, beam grown from rest (second review, case 1) | >= 2, <= 2 | 2 | tt | 0 | schematic, core extracted |
| growup_faults | growup | FAULTs in period 2 | <= 0 | 0 | tt | 0 | schematic, core extracted |
| pdrel_armed | pdrel | ARMED again after PD on the VM plateau and its release (R1, R5) | >= 1 | 1 | tt | 0 | schematic, core extracted |
| pdrel_extractions | pdrel | extractions in the period after the release | >= 2, <= 2 | 2 | tt | 0 | schematic, core extracted |
| pdrel_faults | pdrel | FAULTs in that period | <= 0 | 0 | tt | 0 | schematic, core extracted |
| lopen_fault | lopen | inductor open: the extraction ends in FAULT by the time-out (R4) | >= 1 | 1 | tt | 0 | schematic, core extracted |
| lopen_node_max | lopen | highest node voltage with the inductor open | <= 3.6 V | 3.3 V | ff_hot | 0.2996 V | schematic, core extracted |
| lopen_store | lopen | the store's change with the inductor open | >= -1, <= 1 mV | 0.001996 mV | ff_hot | 0.998 mV | schematic, core extracted |
| secehi_gain | secehi | gain at Voc 1.3 V, VSTORE 3.0 V, VREC above VCHIP (R13) | >= 1.8 | 2.879 | ss_cold | 1.079 | schematic, core extracted |
| secehi_extractions | secehi | extractions in period 2 | >= 2, <= 2 | 2 | tt | 0 | schematic, core extracted |
| secehi_faults | secehi | FAULTs in period 2 | <= 0 | 0 | tt | 0 | schematic, core extracted |
| vmd_turnoff | vmd | VMON's fall minus the beam current's zero (R17) | >= -70, <= 10 us | -45.21 us | ff_hot | 24.79 us | schematic |
| vmdiode_mismatch | vmd | the same, mean +- 3 sigma of 20 samples (R2) | >= -70, <= 10 us | -69.86 us | ff_hot, 20 samples | 0.14 us | schematic |
| vmd_reverse | vmd | charge back from the store after the zero | <= 0.02 nC | 0.005688 nC | ff_hot | 0.01431 nC | schematic |
| vmd_current | vmd | the cell's mean current over a VM half cycle, tt | <= 60 nA | 51.34 nA | tt | 8.657 nA | schematic |
| vmd_en_low_current | vmd | comparator current with EN low | >= -1, <= 1 nA | 0.1487 nA | ff_hot | 0.8513 nA | schematic |
| vmd_en_low_gate | vmd | pass gate below VHI with EN low | >= -10, <= 10 mV | 1.728e-05 mV | tt | 10 mV | schematic |
| nvc_one_set | nvc | one latch set a half cycle, the low terminal's, Voc 0.4/1.0/3.0 V (R3) | >= 1, <= 1 | 1 | tt voc=0.4 | 0 | schematic |
| nvc_mismatch | nvc | trip below VSS, shallower half cycle, mean - 3 sigma of 20 samples, Voc 1.0 V | >= 35 mV | 41.42 mV | ss_cold voc=1.0, 20 samples | 6.418 mV | schematic |
| nvc_trip_deep | nvc | trip below VSS, deeper half cycle, mean + 3 sigma of 20 samples | <= 200 mV | 62.53 mV | ff_hot voc=1.0, 20 samples | 137.5 mV | schematic |
| vhi_gap | blk_vhi | top rail minus VHI, settled (R12) | <= 30 mV | 0.001541 mV | ff_hot vstore=1.8 | 30 mV | schematic |
| vhi_powerup | blk_vhi | max V(VHI), store up before VCHIP | <= 3.6 V | 3.3 V | ff_hot vstore=1.8 | 0.3 V | schematic |
| vhi_static | blk_vhi | vhi's own current | <= 10 nA | 4.392 nA | ff_hot vstore=3.0 | 5.608 nA | schematic |

The zcd row per corner and VSTORE end (error_ns over the 20 samples of each, CI's run of
d070a0c, the same to 0.1 ns as CI's run of 29ea914; the deck sets reltol 1e-3, and the run of
65dc883 with 2e-4 is within 0.5 ns: mean,
standard deviation, mean - 3 sigma .. mean + 3 sigma, ns; limit +-200 ns):

| corner | VSTORE | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| ff_hot | 1.8 V | 20 | -41.1 | 28.9 | -127.7 | 45.5 |
| ff_hot | 3.0 V | 20 | 13.1 | 17.5 | -39.5 | 65.7 |
| ss_cold | 1.8 V | 20 | -10.1 | 28.4 | -95.4 | 75.1 |
| ss_cold | 3.0 V | 20 | 44.8 | 17.3 | -7.1 | 96.6 |
| tt | 1.8 V | 20 | -36.0 | 29.4 | -124.1 | 52.1 |
| tt | 3.0 V | 20 | 22.5 | 17.8 | -31.0 | 76.1 |

Stretch rows are met; logic_leakage is reported only. Every row is met; what is not built or
not met otherwise (the CPU budget, the mismatch rows at every corner in CI, one datasheet
item, the shifters' lockout fight, the findings R22-R26 of the review of the corners, the
drawn core and the model) stands in signoff/pending, which `make test` prints. The model's
parameters, its curves and the charging record: docs/datasheet.md.

### Run cost

CPU time of each bench in CI's run of commit d070a0c (`bash .ci/run` on a clean clone, empty
HOME, 8 cores, 2026-12-25 06:06-07:20 UTC, 73 minutes in all, 70 of them in the rows of
signoff/vmsece.toml), from the ngspice runs' own "Total analysis time" (`python3
scripts/cputime.py FOLDER` over copies of that run's build/signoff/vmsece/spec and
build/signoff/core/spec; the model bench's operating-point runs of the Verilog-A model print no
time and count as 0 s; pd counts its two decks, the macro's and the logic's, as two runs); a
run's range and the bench's total:

| bench | runs | CPU a run (s) | total (CPU-min) |
|---|---|---|---|
| core/core_zcd | 6 | 14-17 | 1.6 |
| vmsece/blk_pwr | 6 | 19-25 | 2.1 |
| vmsece/blk_vddl | 3 | 10-12 | 0.5 |
| vmsece/blk_vhi | 6 | 4-7 | 0.5 |
| vmsece/deadstart | 3 | 13-15 | 0.7 |
| vmsece/growup | 3 | 457-492 | 23.7 |
| vmsece/halfcycle | 7 | 351-448 | 47.3 |
| vmsece/lopen | 3 | 196-228 | 10.4 |
| vmsece/model | 24 | 0-392 | 23.5 |
| vmsece/modelpar | 18 | 4-40 | 4.7 |
| vmsece/nvc | 29 | 7-11 | 4.0 |
| vmsece/pd | 6 | 10-246 | 11.8 |
| vmsece/pdrel | 3 | 498-539 | 25.7 |
| vmsece/pkd | 3 | 34-38 | 1.8 |
| vmsece/protect | 3 | 697-772 | 36.8 |
| vmsece/refloop | 3 | 3-3 | 0.1 |
| vmsece/sece | 3 | 451-486 | 23.3 |
| vmsece/secehi | 3 | 382-416 | 20.1 |
| vmsece/vddl_late | 3 | 129-141 | 6.8 |
| vmsece/vmd | 23 | 9-11 | 3.8 |
| vmsece/vmsece | 3 | 630-696 | 33.3 |
| vmsece/wakeup | 3 | 192-233 | 10.7 |
| vmsece/zcd | 120 | 105-158 | 251.5 |
| all | 284 | | 544.7 |

That run ended `SIGNOFF PASS` for signoff/core.toml and for signoff/vmsece.toml, with every row
met and the three planted faults of vmsece.toml caught in 177 s. The clone lay outside the
project's parent folder, so its lock check was not applicable there; `signoff lock` in the
project gives LOCK PASS. The table counts the ngspice runs of the rows alone; the faults'
reruns, the logic and flow benches and the builds are not in it. The 544.7 CPU-minutes are
2.3 times the plan's 240 (signoff/pending, cpu_budget; the attempts are in docs/failures.md),
and the zcd row is 46 % of them. CI's run of 3bc4738 earlier that morning, with the same
netlists (d070a0c moved the fixture's solver line into a file of its own), took 82 minutes
and 613.6 CPU-minutes. This machine's speed moves from day to day: in CI's runs of the same
decks on the evening of 2026-12-24 each bench's range of CPU time a run lay 1.6 to 1.9 times
higher (sece 741-908 CPU-s against 451-486 here, vmsece 1086-1304 against 630-696, a zcd
sample 203-289 against 105-158), and an earlier CI run of these decks ran past CI's 2 hours,
so whether a run ends within them depends on the day's speed.

### The main curves

The bench vmsece at typical shows both modes in each half cycle: voltage-mode conduction into
the store once |V_P - V_N| reaches V_STORE (the flat tops at 2.5 V), then one extraction at the
beam current's zero (the drop to ~0 V and the pulse of inductor current):

![vmsece at typical](docs/img/vmsece_tt.png)

(generated by `make plots` (scripts/plots.py) from the run of bench vmsece at tt of the table's
runs, 2026-12-23, at commit b4a25ee; docs/img/sece_tt.png
is the same for the bench sece.)

### The drawn core

The core (core_pkd, core_zcd, core_bias) is drawn by layout/core.py (`make layout`) from the
kit's PCells: rows of devices with dummies at the ends of the matched rows, the zcd's 10 input
and 12 reference units alternating in two halves, the pkd's 7:8 comparator units in a 3 x 5
common-centroid array, its tracker pair and both load pairs as cross-quads, guard rings round
the matched rows, Metal1 into channels of Metal2 tracks joined by Metal3 trunks, the pkd's
capacitors over the rows. `signoff run signoff/core.toml` checks DRC, LVS and the C-only
extraction and holds the extracted core to one row of its own (CI runs it):

| row or check | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| zcd_lead: ZC rising minus the zero of LXA in EXT2, VSTORE 1.8 / 3.0 V (bench core_zcd) | +-200 ns | -43.1 / +16.4 ns | -23.0 / +35.6 ns | -48.5 / +6.9 ns | extracted layout |
| DRC (the kit's KLayout deck), LVS (Magic, netgen) | 0, match | 0, 130 devices and 14 ports | | | layout |
| area, wiring capacitance | | 18312 um^2 (91.2 x 200.9 um), 1057 fF | | | extracted layout |
| planted layout fault zcd_shifter_well_tap | caught | caught by LVS | | | layout |

Run: `signoff run signoff/core.toml -j 2` (2026-12-22): `SIGNOFF PASS`, 1.9 CPU-minutes.
Picture (docs/img/core_layout.png, `make layout-png`):

![the drawn core](docs/img/core_layout.png)

## Set-up and use

Two commands do all of it, from a clone, on a machine with the EDA tools below:

    make sim     # the main job: the whole circuit at typical (bench vmsece, corner tt)
    make test    # what CI runs: build, unit tests, logic tests, then `signoff run` on each
                 # configuration in signoff/

The project needs these tools on PATH: `signoff` (the project's sign-off command: it runs the
benches at every corner and judges each figure against the specification), ngspice 45 with
XSPICE and d_cosim, Yosys (read_slang built in), Verilator, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with pytest and KLayout's Python module
(`klayout`; $PYTHON_EXE names that Python if it is not python3), Magic and netgen (signoff's
LVS and extraction), OpenVAF (the model); the IHP SG13G2 kit in $PDK_ROOT. The plots
(`make plots`, `make charge`, `make pstore`) also need matplotlib, which CI does not use.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything failing stands in signoff/pending, the one list of what is not met or not built.

Other targets: `make logic` (synthesis, the Verilator library, the stdcell netlist),
`make logic-test`, `make flow` (the sequencer through the stock OpenROAD flow), `make unit`,
`make plots`, `make layout` (the drawn core, build/layout/core.gds), `make layout-png`,
`make model` (the Verilog-A model, build/model/vmsece.osdi), `make charge` (the model charges
the store from 1.8 to 3.0 V: a table and docs/img/charge.png), `make pstore` (the model's
P_STORE against Voc with a sign-off run's tt figures as points: docs/img/pstore.png),
`make typical-params` (model/typical_params.txt from a sign-off run's model bench at tt).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE; `vmsece.spice` is the top (instances, wiring, estimated wire loads) |
| model/ | the Verilog-A model and its typical parameters |
| rtl/ | the sequencer (`seq.sv`) and its one-vector wrapper for Verilator |
| layout/ | the core's layout script (`core.py`) and its picture's generator |
| benches/ | plain ngspice decks; `harvest_fixture.inc` is the shared fixture of the whole-circuit benches |
| measure/ | the Python measurements the benches' post scripts use (tests in tests/) |
| scripts/ | synthesis, the stdcell netlist generator, the flow script, the plot generator |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer |
| signoff/ | the sign-off configuration, the locked limits' copy, and `pending` |
| docs/ | datasheet, interfaces, failures, crossings; doc/design_review.rst holds the one review table |
