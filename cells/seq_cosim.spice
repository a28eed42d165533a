* seq_cosim: the sequencer seq (rtl/seq.sv, synthesised to sg13g2_stdcell) run by Verilator inside
* ngspice through d_cosim. Build first: make logic (writes build/logic/seq.so).
*
* Ports: supplies, then the seq row of docs/interfaces.md in its order. All logic is VDDL-level.
* Every input carries a stdcell input's load (a capacitor of a buf_1's input) and enters
* through an adc_bridge at VDDL/2; every output leaves the
* d_cosim through a dac_bridge that drives a kit stdcell buffer in transistors on VDDL, whose
* output is the port. Bridges and d_cosim carry explicit delays (XSPICE defaults to 1 ns).
*
* The .so path: $ROOT/build/logic/seq.so. signoff replaces $ROOT with the project's root in a deck
* and in every file that a deck reaches by .include, so this file must be reached by .include
* (from a deck or from cells/vmsece.spice) and not be listed in [library] cells, whose copies
* signoff takes verbatim. The kit's stdcell netlist: the .include below serves a hand run; under
* signoff it is dropped and signoff supplies each sg13g2_* subcircuit that is instantiated.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seq_cosim VDDL VSS RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK REFEN CMPEN VMEN ZEN PKRST
+ NRST PARK SW1P SW1N SW2 SW3 SWR ARMED VM FAULT

* ---- inputs: each carries one stdcell input's load, 3 fF (a buf_1's input pair, 0.55 + 0.84 um
*      of lv gate at 0.13 um, with its overlap), straight into its bridge. A buf_1 in transistors
*      loaded by nothing but a bridge makes ~10 ps edges: at CLK they cost ~150 time points an
*      edge, more than the rest of the macro together, and on the eight other inputs ~4 % of a
*      zcd sample's points and 6 % of its CPU time (docs/failures.md). The flags come from
*      VDDL-powered down-shift inverters in the analog cells; PD and RSTN from the pins.
CI_RSTN   RSTN     VSS    3f ; RSTN fans out to 9 flops in the netlist: one input stands for the first gate
CI_PD     PD       VSS    3f
CI_CLK    CLK      VSS    3f
CI_PEAK   PEAK     VSS    3f
CI_VMON   VMON     VSS    3f
CI_ZC     ZC       VSS    3f
CI_POLP   POLP     VSS    3f
CI_POLN   POLN     VSS    3f
CI_BIASOK BIASOK   VSS    3f

* threshold band 0.45-0.55 VDDL: the stdcell switching point; 2 ns: a buf_1 plus a flop input
abin [RSTN PD CLK PEAK VMON ZC POLP POLN BIASOK]
+ [d_rstn d_pd d_clk d_peak d_vmon d_zc d_polp d_poln d_biasok] seq_cosim_adc
.model seq_cosim_adc adc_bridge in_low={0.45*vddl} in_high={0.55*vddl} rise_delay=2n fall_delay=2n

* the logic: d_in[0] is RSTN and d_out[0] is REFEN (rtl/seq_io.sv); delay 1 ns: a few gate delays
adut [d_rstn d_pd d_clk d_peak d_vmon d_zc d_polp d_poln d_biasok]
+ [d_refen d_cmpen d_vmen d_zen d_pkrst d_nrst d_park d_sw1p d_sw1n d_sw2 d_sw3 d_swr d_armed d_vm d_fault]
+ seq_cosim_vl
.model seq_cosim_vl d_cosim simulation="$ROOT/build/logic/seq.so" delay=1n queue_size=64

* edges of 1 ns: the last gate of the logic into one buf_1 input (the buffer restores the edge).
* With 500 ps edges some runs stopped with "timestep too small" as a dac edge began (the time-out
* exit of lopen at ff_hot, CMPEN's rise in a zcd sample at ff_hot); 1 ns passed both.
about [d_refen d_cmpen d_vmen d_zen d_pkrst d_nrst d_park d_sw1p d_sw1n d_sw2 d_sw3 d_swr d_armed d_vm d_fault]
+ [a_refen a_cmpen a_vmen a_zen a_pkrst a_nrst a_park a_sw1p a_sw1n a_sw2 a_sw3 a_swr a_armed a_vm a_fault]
+ seq_cosim_dac
.model seq_cosim_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} input_load=1e-15
+ t_rise=1n t_fall=1n

* ---- outputs: buf_1 each; the next stage is an lsup input (two small gates), within a buf_1's drive
xo_refen  REFEN  a_refen  VDDL VSS sg13g2_buf_1 ; drives the lsup of ref's PDH
xo_cmpen  CMPEN  a_cmpen  VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_vmen   VMEN   a_vmen   VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_zen    ZEN    a_zen    VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_pkrst  PKRST  a_pkrst  VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_nrst   NRST   a_nrst   VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_park   PARK   a_park   VDDL VSS sg13g2_buf_1 ; drives one lsup
xo_sw1p   SW1P   a_sw1p   VDDL VSS sg13g2_buf_1 ; drives one lsup; the tapered driver follows it
xo_sw1n   SW1N   a_sw1n   VDDL VSS sg13g2_buf_1 ; drives one lsup; the tapered driver follows it
xo_sw2    SW2    a_sw2    VDDL VSS sg13g2_buf_1 ; drives one lsup; the tapered driver follows it
xo_sw3    SW3    a_sw3    VDDL VSS sg13g2_buf_1 ; drives one lsup; the tapered driver follows it
xo_swr    SWR    a_swr    VDDL VSS sg13g2_buf_1 ; drives one lsup; the tapered driver follows it
xo_armed  ARMED  a_armed  VDDL VSS sg13g2_buf_1 ; status output
xo_vm     VM     a_vm     VDDL VSS sg13g2_buf_1 ; status output
xo_fault  FAULT  a_fault  VDDL VSS sg13g2_buf_1 ; status output
.ends seq_cosim
