# vmsece: VM-SECE piezoelectric harvester macro on IHP SG13G2

`vmsece` is a power-down-capable hard macro on IHP SG13G2 that harvests one piezoelectric
beam (Cp = 18 nF, 250 Hz) into a 47 uF store. An active negative voltage converter (NVC)
rectifies the beam; a reconfigurable voltage-mode / synchronous-electrical-charge-extraction
(VM-SECE) interface then conducts straight into the store once |V_P| reaches V_STORE (VM) and
extracts the charge left on Cp through an off-chip 2.2 mH inductor at each peak (SECE). Its
headline: stored power of at least 1.8 times the ideal full-wave rectifier's, Cp fP Voc^2.
Every analog block is hand-written SPICE on the kit's sg13_hv devices; a SystemVerilog
sequencer, synthesised to sg13g2_stdcell, runs in the loop through ngspice's d_cosim.

## Block diagram

    VP ─┬─ nvc ─ VREC ─ vmdiode ──────────────────────── VSTORE ── C_STORE 47 uF
    VN ─┘   │      └─ core.pkd (track C, comparator)       │
            │ POLP/POLN                                     │
        pwr: SW1P/SW1N ─ LXA ─ L 2.2 mH (off chip) ─ LXB ─ SWR ┘,  SW2 (LXB-VSS)
             SW3 (LXA-VSS, the sense resistor) ── core.zcd (LXA vs VSS) ── ZC
    ref ── core.bias ── comparator biases (IBN, IBV, BIASOK)     vhi = max(VCHIP, VSTORE, VREC)
    seq (rtl/seq.sv -> sg13g2_stdcell -> d_cosim) ── stdcell buffers ── lsup ── drvn/drvp ── gates

Pins: VP VN (beam), LXA LXB (inductor), VSTORE, VCHIP (2.7-3.3 V), VDDL (1.2 V), VSS, CLK
(32.768 kHz), PD (high = power-down), RSTN (low = parked, asynchronous), ARMED, VM, FAULT.
Cell ports and the sequencer's behaviour: docs/interfaces.md. Datasheet (wake-up, power-down,
net power, the drawn core's area): docs/datasheet.md.

## Results

Figures from the schematic unless said; there is no model yet. The core is drawn (below), and
signoff/vmsece.toml now simulates its extracted netlist in every bench, which CI has not run
yet. Each figure names its run: `signoff run signoff/vmsece.toml` (CI's run, every corner) or `signoff sim
signoff/vmsece.toml BENCH --corner C`. Limits are the specification's; "pending" rows stand in
signoff/pending with their reason.

| row | limit | worst figure (corner) | all corners | view | state |
|---|---|---|---|---|---|
| function_typical: gain P_STORE/(Cp fP Voc^2), Voc 2.0 V, VSTORE 2.5 V | >= 1.8 | 3.017 (tt) | | schematic | met |
| function_corners: the same at every corner | >= 1.8 | 2.936 (ss_cold) | 2.936-3.027 | schematic | met |
| pstore_voc1: P_STORE at Voc 1.0 V, VSTORE 2.5 V | >= 8.1 uW | 12.47 uW (ss_cold) | 12.47-13.36 uW | schematic | met |
| pstore_voc1_stretch (stretch) | >= 11.25 uW | 13.27 uW (tt) | | schematic | met |
| vp_peak_voc3: peak \|V_P\| at Voc 3.0 V, VSTORE 3.0 V | <= 3.3 V | 3.080 V (ss_cold) | 3.071-3.080 V | schematic | met |
| energy_voc0p6: energy a half cycle, Voc 0.6 V, VSTORE 1.8 and 3.0 V | >= 35 % | 72.6 % (tt, 3.0 V) | 72.6-74.7 % | schematic | met |
| energy_voc0p4_stretch (stretch) | >= 15 % | 74.4 % (tt) | | schematic | met |
| zcd_flyback_end: flyback end minus current zero, mean +- 3 sigma of 20 samples | +-200 ns | -121.4 ns (ff_hot, 1.8 V) | -121.4..+86.2 ns | schematic; the drawn core at tt, one nominal run a VSTORE: -34.2 ns (1.8 V), +23.9 ns (3.0 V), against -42.9 and +17.6 ns on the schematic (`signoff sim signoff/vmsece.toml zcd --corner tt --samples 0`) | met on the schematic; 20 samples on the drawn core not run |
| ichip_voc1: mean VCHIP current, Voc 1.0 V (tt only) | <= 1.0 uA | 0.328 uA (tt) | | schematic | met |
| ipd: VCHIP current in power-down | <= 100 nA | 18.9 nA (ff_hot) | 0.0055-18.9 nA (tt 0.24 nA) | schematic | met |
| logic_leakage: VDDL current in power-down (reported) | none | 474 nA (ff_hot) | 0.97-474 nA (tt 14.2 nA) | schematic | reported |
| ref_settle: reference within 5 % after PD release | <= 500 us | 121.7 us (ss_cold) | 121.4-121.7 us | schematic | met |
| armed: first extraction armed after PD release | <= 500 us | 365.4 us (all) | | schematic | met |
| ref_deadstart: reference from a dead VCHIP | <= 500 us | 10.3 us (ss_cold) | 0-10.3 us | schematic | met |
| ref_loop: DC gain of the reference's positive loop | <= 0.8 | 0.431 (ff_hot) | 0.422-0.431 | schematic | met |
| model_agreement | <= 10 % | no model yet | | | pending |
| logic_bench / logic_reset (Icarus, RTL and netlist) | 0 / 0 | 0 / 0 | | RTL, synthesised netlist | met |
| flow_route, flow_antenna, slacks (OpenROAD, slow/fast, 5 % derate) | 0, 0, >= 0 ns | 0, 0; setup/hold +298.08/+0.342 ns slow, +299.10/+0.115 ns fast | | routed netlist (the flow bench, 4 cores) | met |
| vmsece_extractions, sece_extractions (project): extractions in period 2 | 2 | 2 (all corners) | | schematic | met |
| vmsece_faults, sece_faults (project): FAULTs in period 2 | 0 | 0 (all corners) | | schematic | met |
| protect_lxb, sece_lxb, vmsece_lxb (project): max V(LXB) once the supplies are up | <= 3.6 V | 3.161 V (protect, ss_cold) | protect 3.115 (tt), 3.161 (ss_cold); sece 2.757 (tt); the other corners and vmsece not run since the change | schematic | met where run |
| pwr_lxb (project): max V(LXB) through one extraction, power stage alone, VSTORE 1.8 and 3.0 V | <= 3.6 V | 3.216 V (ff_hot, 3.0 V) | 2.102-3.216 V | schematic | met |
| pwr_handover (project): energy drawn from the store at EXT2's start | <= 36 pJ | 15.3 pJ (ff_hot, 3.0 V) | 3.0-15.3 pJ | schematic | met |
| vmd_turnoff (project): VMON's fall minus the beam current's zero, VM diode alone, Voc 2.0 V, VSTORE 2.5 V | -70 to +10 us | -45.2 us (ff_hot) | -45.2 to -17.3 us (tt -33.1) | schematic | met |
| vmdiode_mismatch (project): the same, mean +- 3 sigma of 20 samples | -70 to +10 us | -63.8 us (ff_hot) | -63.8 to +1.1 us | schematic | met |
| vmd_reverse (project): charge out of the store from the current's zero until EN falls | <= 0.02 nC | 0.0057 nC (ff_hot) | 0.0021-0.0057 nC | schematic | met |
| vmd_current (project, tt only): the VM diode's mean current over the half cycle, IB included | <= 60 nA | 51.3 nA (tt) | | schematic | met |
| vmd_en_low_current, vmd_en_low_gate (project): comparator current and pass gate below VHI with EN low | +-1 nA, +-10 mV | 0.149 nA (ff_hot), 0.00002 mV | | schematic | met |
| nvc_one_set (project): one latch set in each of two half cycles, the low terminal's, Voc 0.4, 1.0, 3.0 V | 1 | 1 (all nine runs) | | schematic | met |
| nvc_mismatch (project): NVC trip below VSS, the shallower half cycle, mean - 3 sigma of 20 samples, Voc 1.0 V | >= 35 mV | 41.4 mV (ss_cold) | 41.4-52.4 mV | schematic | met |
| nvc_trip_deep (project): the deeper half cycle, mean + 3 sigma of 20 samples, Voc 1.0 V | <= 200 mV | 62.5 mV (ff_hot) | 51.7-62.5 mV | schematic | met |
| protect_lxb, sece_lxb, vmsece_lxb (project): max V(LXB) once the supplies are up | <= 3.6 V | 3.229 V (protect, ss_cold, with the switched vhi) | protect 3.115 (tt), 3.161 (ss_cold) before the switched vhi; sece 2.757 (tt); the other corners and vmsece not run since the change | schematic | met where run |
| pwr_lxb (project): max V(LXB) through one extraction, power stage alone, VSTORE 1.8 and 3.0 V | <= 3.6 V | 3.480 V (ff_hot, 3.0 V) | 2.118-3.480 V | schematic | met |
| pwr_handover (project): energy drawn from the store at EXT2's start | <= 36 pJ | 16.1 pJ (tt, 3.0 V) | 3.0-16.1 pJ | schematic | met |
| pwr_idle_store (project): the store's settled IDLE current into the power stage | <= 10 nA | 3.90 nA (ff_hot, 3.0 V) | 0.00-3.90 nA | schematic | met |
| vhi_gap, vhi_powerup, vhi_static (project): the highest-rail selector alone | <= 30 mV, 3.6 V, 10 nA | 0.0015 mV, 3.3 V, 4.39 nA (ff_hot) | see below | schematic | met |

All figures: `signoff run signoff/vmsece.toml` on a clean clone with an empty HOME (`bash
.ci/run`, 2026-12-22, 81 min on 8 cores), from the schematic (kind models, no layout extracted).
That run's last line was `SIGNOFF FAIL`: the pd bench stopped at tt at CMPEN's rise ("timestep
too small"; every other item passed or stands in signoff/pending). The bench then got
`pivrel=1e-5` and its three corners were re-run with `signoff sim signoff/vmsece.toml pd`
(2026-12-22; ss_cold and ff_hot printed the same figures as CI's run); the whole CI was not
re-run after that change. The zcd row per corner and VSTORE (mean, sigma over 20 samples, ns):
tt -41.1/25.5 (1.8 V) and +21.1/18.1 (3.0 V); ss_cold -15.6/25.1 and +40.6/15.2; ff_hot
-47.0/24.8 and +9.4/15.0.

Bench times in that run, one thread a run with eight runs sharing the machine (a run alone
takes about half): vmsece, sece, protect and halfcycle 8-12 min a run (8 ms of beam), pd 8-16
min, wakeup 3-4.5 min, zcd 2.2-4.7 min a sample (120 samples, about half of CI), deadstart and
refloop under 15 s, the logic bench under 1 min, the flow about 3 min on 4 cores. CI aims at 30
minutes; it takes 81 (docs/failures.md has what was tried).

Other figures printed by the whole-circuit benches (project figures, no row): extractions per
period 2 at every corner, residual on Cp per extraction at most 0.066 V, mean VCHIP current
0.20-0.59 uA over the corners, wake-up to ARMED 365 us.

The LXB rows come from runs made after SWR got its own driver, drvr, which turns SWR on as soon
as LXB leaves VSS (`signoff sim signoff/vmsece.toml protect --corner tt,ss_cold`, `... sece
--corner tt` and `... blk_pwr`, every corner, 2026-12-22). In CI's run above, before that
change, max V(LXB) was 3.3-4.1 V. The sece run at tt gave pstore_uw 13.29 and ichip_ua 0.329,
and the protect runs vp_peak_v 3.075 (tt) and 3.080 (ss_cold). drvr turns SWR off 0.4-0.7 ns
sooner than the drvp it replaces (blk_pwr), and a nominal zcd run at tt, VSTORE 1.8 V (`signoff
sim signoff/vmsece.toml zcd --corner tt --samples 0`) gave -43.4 ns against -42.9 ns with the
drvp in the same deck. The zcd row's mismatch runs were not repeated. The bench blk_pwr takes
19-26 s a run (six runs).


The vmd and nvc rows come from `signoff sim signoff/vmsece.toml vmd --corner tt,ss_cold,ff_hot`
with `--samples 0` and `--samples 20`, and the same for nvc with `--at voc=0.4,1.0,3.0` (nominal)
and `--at voc=1.0` (20 samples). With two runs sharing a busy machine, a vmd run took 4.7-8.2
CPU-s and an nvc run 6.2-10.3 CPU-s, so the two benches add about 14 CPU-minutes to the
sign-off run (63 and 69 runs). The window of vmd_turnoff holds the VM charge lost by an early
turn-off to 1 % of the half cycle's energy (108 nJ at gain 3.0: a charge of (1/2) (dI/dt) t^2
missing from this half cycle and from the next, with dI/dt = 88.8 uA/ms, gives 70 us), and a
late one to 10 us (4.4 pC fed back). The whole-circuit benches have not been run with the new
vmdiode.


The bench vmsece at typical shows both modes in each half cycle: voltage-mode conduction into
the store once |V_P - V_N| reaches V_STORE (the flat tops at 2.5 V), then one extraction at the
beam current's zero (the drop to ~0 V and the pulse of inductor current):

![vmsece at typical](docs/img/vmsece_tt.png)

(generated by `make plots` from the run `signoff sim signoff/vmsece.toml vmsece --corner tt`,
schematic; docs/img/sece_tt.png is the same for the bench sece.)

### The drawn core

The core (core_pkd, core_zcd, core_bias) is drawn by layout/core.py (`make layout`) from the
kit's PCells. Each subcircuit's devices are placed in rows named in a table, with dummies at the
ends of the matched rows: the zcd's 10 input and 12 reference units alternate in two halves, the
pkd's 7:8 comparator units sit in a 3 x 5 common-centroid array, its tracker pair and both load
pairs are cross-quads, and matched rows have guard rings. Gates are strapped under each row,
every terminal drops on Metal1 into the channel below, where Metal2 tracks run, and Metal3
trunks join the channels. The pkd's attenuator and hold capacitors lie over the rows.
`signoff run signoff/core.toml` checks DRC, LVS and the C-only extraction and holds the
extracted core to one row of its own:

| row or check | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| zcd_lead: ZC rising minus the zero of LXA in EXT2, VSTORE 1.8 / 3.0 V (bench core_zcd) | +-200 ns | -43.1 / +16.4 ns | -23.0 / +35.6 ns | -48.5 / +6.9 ns | extracted layout |
| the same bench on the schematic (`--schematic`, tt only) | | -51.0 / +10.7 ns | | | schematic |
| DRC (the kit's KLayout deck), LVS (Magic, netgen) | 0, match | 0, 130 devices and 14 ports | | | layout |
| area, wiring capacitance | | 18312 um^2 (91.2 x 200.9 um), 1057 fF | | | extracted layout |
| planted layout fault zcd_shifter_well_tap | caught | caught by LVS | | | layout |

Run: `signoff run signoff/core.toml -j 2` (2026-12-22, after the pkd's redesign): `SIGNOFF
PASS`, 1.9 CPU-minutes (a core_zcd run takes 15-25 CPU-s).

The pkd bench on the extracted core (`signoff sim signoff/vmsece.toml pkd -j 2`, 2026-12-22,
35-40 CPU-s a corner) against the schematic (`--schematic`):

| row (bench pkd) | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| pkd_range: lag_max_mv | at most 25 mV | 21.68 | 23.69 | 24.19 | extracted layout |
| | | 20.77 | 22.45 | 20.05 | schematic |
| pkd_early: early_fires / pkd_missed: missed_peaks | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted layout |
| pkd_tracker: step_overshoot_mv | -2 .. 3.5 mV | 1.57 | 1.07 | 2.13 | extracted layout |
| | | 0.96 | 0.68 | 1.83 | schematic | The picture (docs/img/core_layout.png, `make layout-png`):

![the drawn core](docs/img/core_layout.png)


### VDDL lockout (review R15)

uvlo holds every shifter at its parked level while VDDL is below its threshold or VCHIP is still
coming up (docs/interfaces.md, "VDDL lockout"). Its rows were run with `signoff sim
signoff/vmsece.toml blk_vddl` and `... vddl_late` at all three corners (schematic); CI has not
run them yet.

| row (bench) | limit | tt / ss_cold / ff_hot |
|---|---|---|
| vddl_lock_rise (blk_vddl, 0.1 V/ms) | <= 0.98 V | 0.875 / 0.923 / 0.822 V |
| vddl_lock_fall_margin: falling threshold above the VDDL at which a released shifter follows | >= 0.03 V | 0.112 / 0.064 / 0.190 V |
| vddl_lock_hysteresis | >= 40 mV | 82 / 82 / 78 mV |
| vddl_lock_dropout: VDDL lost to LOCK | <= 100 us | 42.5 / 50.4 / 28.7 us |
| vddl_lock_iq_on, vddl_lock_iq_off: uvlo's VCHIP current | <= 6 nA | 3.28, 3.27 / 2.89, 2.89 / 5.36, 4.37 nA |
| six rows on the parked and released shifters' outputs | within 5 % of the rail | within 0.03 % |
| vddl_late_loss: store charge, VDDL 1 ms late then lost while armed | -1 to 1 nC | -0.001 / -0.007 / 0.008 nC |
| vddl_late_store_peak, largest 1 us mean | <= 2 uA | 0.018 / 0.012 / 0.126 uA |
| vddl_late_swr, _sw1, _sw2, _sw3 | <= 1 uA | 0.028 uA at most |
| vddl_late_armed, vddl_late_locked | <= 500 us, >= 0.9 | 350.4 us, 1.0 at every corner |

With the lockout, pd at ff_hot gives ipd 24.4 nA (18.9 nA before) and wakeup at tt is unchanged
(ARMED at 365.4 us, reference settled at 121.5 us). The lockout adds 36 MOS and the shifters' lock
devices 72 to the whole circuit: the wakeup run at tt took 222 s against 191 s before (ngspice's
own times, both runs side by side on the same machine). blk_vddl costs about 17 CPU-s a corner
and vddl_late 106 CPU-s at tt alone. The power-up of vddl_late (store and VCHIP ramping together)
showed up to 104 uA in SW2 and SW3 and 29 uA in SWR at ff_hot (pu_* figures, no row), because
VHI lagged the store while VCHIP was low. The switched vhi below keeps VHI at the store then
(blk_vhi), and vddl_late has not been run since. The lock devices slow
a shifter's falling edge by 2.5 % (50 ps at tt, blk_drv) and its rising edge by 0.7 to 0.9 %.

### Highest-rail selector (review R12)

vhi used to reach VHI only through PMOS that conduct once a rail is a threshold above the
others, so VHI sat 0.3-0.6 V under the top rail when VCHIP and VSTORE were close, and SWR, held
off at VHI, leaked 9-43 uA from the store in IDLE. vhi now closes a 40 um PMOS switch from VCHIP
or from VSTORE onto VHI. A common-gate comparator picks the rail, switching to VSTORE about
20 mV above VCHIP and back about 10 mV below it, and its own self-cascode bias draws about
0.3 nA a branch from VHI and starts with VHI. VREC still reaches VHI through its series PMOS.
When it is the top rail, during VM conduction, it is at most the VM diode's drop above
VSTORE. The hold capacitor returns to VSS. The rows below come from `signoff sim
signoff/vmsece.toml blk_vhi` and `... blk_pwr` (schematic), and each also holds at the four
crossings (`signoff sim crossings/crossings.toml blk_vhi` and `... blk_pwr`).

| row (bench) | limit | tt | ss_cold | ff_hot | crossings, worst |
|---|---|---|---|---|---|
| vhi_gap: top rail minus VHI, four settled points (blk_vhi) | <= 30 mV | 0.0014 / 0.0006 mV | 0.0015 / 0.0006 mV | 0.0015 / 0.0009 mV | 0.0021 mV (ss_bcs) |
| vhi_powerup: max V(VHI), store up before VCHIP | <= 3.6 V | 3.0 V | 3.0 V | 3.3 V | 3.3 V |
| vhi_static: vhi's current from VCHIP and VSTORE | <= 10 nA | 1.87 / 2.60 nA | 1.46 / 2.09 nA | 4.39 / 4.39 nA | 4.92 nA (ff_hot_2v7) |
| pwr_idle_store: the store into the power stage in IDLE (blk_pwr) | <= 10 nA | 0.03 / 0.10 nA | 0.00 / 0.00 nA | 2.22 / 3.90 nA | 6.00 nA (ff_hot_2v7) |
| pwr_lxb: max V(LXB) (blk_pwr) | <= 3.6 V | 2.278 / 3.341 V | 2.118 / 3.237 V | 2.377 / 3.480 V | 3.444 V (ss_cold_3v3) |

Where a cell holds two figures, they are at VSTORE 1.8 / 3.0 V. VHI's dip as a driver charges 1.9 pF of gate from it is
165-223 mV and gone within 1 us. Because SWR's gate now starts from the top rail, LXB overshoots
more at EXT2's start (3.48 V against 3.22 V at ff_hot, 3.0 V). blk_vhi costs 3-6 CPU-s a run
and blk_pwr 19-26 CPU-s.

The whole circuit was run with `signoff sim signoff/vmsece.toml halfcycle --corner tt` and
`... protect --corner ss_cold`. The halfcycle runs of main's commit ab5f364 were made the same
way in a copy of it, and main's protect figures are the earlier ones of the table above.

| figure | this vhi | main |
|---|---|---|
| halfcycle tt, VSTORE 1.8 V: energy_pct, pstore_uw | 73.31 %, 4.753 uW | 73.32 %, 4.753 uW |
| halfcycle tt, VSTORE 3.0 V: energy_pct, pstore_uw | 73.94 %, 4.794 uW | 70.89 %, 4.598 uW |
| halfcycle tt, VSTORE 3.0 V: lxb_max_v | 3.222 V | 3.151 V |
| halfcycle tt, Voc 0.4 V, VSTORE 1.8 V: energy_pct | 72.65 % | not run |
| protect ss_cold: vp_peak_v, lxb_max_v | 3.080 V, 3.229 V | 3.080 V, 3.161 V |
| protect ss_cold: lxa_over_vhi_v | 0.074 V | about 0.5 V (failure note) |

At tt with VSTORE at 3.0 V the two rails are equal, in the old dead zone, and the half cycle
stores 3 points more. The runs took 423-442 CPU-s each for halfcycle and 842 CPU-s for protect.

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
LVS and extraction); the IHP SG13G2 kit in $PDK_ROOT.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything failing stands in signoff/pending, the one list of what is not met or not built.

Other targets: `make logic` (synthesis, the Verilator library, the stdcell netlist),
`make logic-test`, `make flow` (the sequencer through the stock OpenROAD flow), `make unit`,
`make plots`, `make layout` (the drawn core, build/layout/core.gds), `make layout-png`.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE; `vmsece.spice` is the top (instances, wiring, estimated wire loads) |
| rtl/ | the sequencer (`seq.sv`) and its one-vector wrapper for Verilator |
| layout/ | the core's layout script (`core.py`) and its picture's generator |
| benches/ | plain ngspice decks; `harvest_fixture.inc` is the shared fixture of the whole-circuit benches |
| measure/ | the Python measurements the benches' post scripts use (tests in tests/) |
| scripts/ | synthesis, the stdcell netlist generator, the flow script, the plot generator |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer |
| signoff/ | the sign-off configuration, the locked limits' copy, and `pending` |
| docs/ | datasheet, interfaces, failures, crossings; doc/design_review.rst holds the one review table |
