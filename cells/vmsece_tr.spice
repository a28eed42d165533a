* vmsece_tr: the macro with its sequencer as the kit's stdcell transistors (seq_tr, generated
* by `make logic` into build/logic/seq_stdcell.spice from the synthesised netlist) in place of
* the d_cosim model, so that the logic's supply current is simulated (the power-down bench).
* Same pins as vmsece; the analog part is the same vmsece_ana.
.include build/logic/seq_stdcell.spice
.subckt vmsece_tr VP VN LXA LXB VSTORE VCHIP VDDL VSS CLK PD RSTN ARMED VM FAULT
XANA VP VN LXA LXB VSTORE VCHIP VDDL VSS PEAK VMON ZC POLP POLN BIASOK
+ REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR vmsece_ana
XSEQ VDDL VSS RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK
+ REFEN CMPEN VMEN ZEN PKRST NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT seq_tr
* estimated wire loads of the logic interface, as in vmsece
CWPK PEAK VSS 10f
CWZC ZC VSS 10f
CWVMN VMON VSS 10f
CWPP1 POLP VSS 10f
CWPN1 POLN VSS 10f
CWBOK BIASOK VSS 10f
.ends vmsece_tr
