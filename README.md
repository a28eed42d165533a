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
Cell ports and the sequencer's behaviour: docs/interfaces.md.

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all of it, from a clone, on a machine with the EDA tools below:

    make sim     # the main job: the whole circuit at typical (bench vmsece, corner tt)
    make test    # what CI runs: build, unit tests, logic tests, then `signoff run` on each
                 # configuration in signoff/

The project needs these tools on PATH: `signoff` (the project's sign-off command: it runs the
benches at every corner and judges each figure against the specification), ngspice 45 with
XSPICE and d_cosim, Yosys (read_slang built in), Verilator, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with pytest; the IHP SG13G2 kit in $PDK_ROOT.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything failing stands in signoff/pending, the one list of what is not met or not built.

Other targets: `make logic` (synthesis, the Verilator library, the stdcell netlist),
`make logic-test`, `make flow` (the sequencer through the stock OpenROAD flow), `make unit`,
`make plots`.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE; `vmsece.spice` is the top (instances, wiring, estimated wire loads) |
| rtl/ | the sequencer (`seq.sv`) and its one-vector wrapper for Verilator |
| benches/ | plain ngspice decks; `harvest_fixture.inc` is the shared fixture of the whole-circuit benches |
| measure/ | the Python measurements the benches' post scripts use (tests in tests/) |
| scripts/ | synthesis, the stdcell netlist generator, the flow script, the plot generator |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer |
| signoff/ | the sign-off configuration, the locked limits' copy, and `pending` |
| docs/ | interfaces, review table, failures; doc/ holds the second review's cases |
