pd_logic: the sequencer's synthesised netlist alone, held in power-down, for its VDDL current
* Run apart from the macro, which shares only VDDL with it: beside the macro its transistors
* made each time point of bench pd ~3.5 times as costly. measure/pd_bench.py adds the two
* VDDL currents over the same settled window, so the run has pd's length.
.include build/logic/seq_stdcell.spice
* SUPPLY (the fixture's VDDL: 10 ohm, 100 nF, 10 us ramp)
VDDLS vddl_src 0 PWL(0 0 10u {vddl})
RDDL vddl_src VDDL 10
CDDL VDDL 0 100n
* POWER-DOWN STATE (reset pulsed, PD high, CLK low, PARK's POLP = POLN = 1)
VLRST lrst_s 0 PWL(0 0 20u 0 20.02u {vddl})
RLRST lrst_s LRSTN 1k
RLPD VDDL LPD 1k
RLCLK LCLK 0 1k
RLPP VDDL LPOLP 1k
RLPN VDDL LPOLN 1k
XLOG VDDL 0 LRSTN LPD LCLK 0 0 0 LPOLP LPOLN 0
+ L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 seq_logic_tr
* BUF_1 INPUT LOADS
CL1 L1 0 2.5f
CL2 L2 0 2.5f
CL3 L3 0 2.5f
CL4 L4 0 2.5f
CL5 L5 0 2.5f
CL6 L6 0 2.5f
CL7 L7 0 2.5f
CL8 L8 0 2.5f
CL9 L9 0 2.5f
CL10 L10 0 2.5f
CL11 L11 0 2.5f
CL12 L12 0 2.5f
CL13 L13 0 2.5f
CL14 L14 0 2.5f
CL15 L15 0 2.5f
* SOLVER (the fixture's, as in the macro's run)
.include benches/harvest_solver.inc
.tran 1u 3.05m 0 5u
.control
save time i(vddls)
run
set wr_singlescale
set wr_vecnames
wrdata logic.txt i(vddls)
rusage time
.endc
.end
