* drvn: tapered, non-inverting gate driver for an sg13_hv NMOS power switch, on rail VH.
* IN high = switch on. Stage 1 is the timing stage of the non-overlap: its NMOS length ln1
* sets the delay of the switch turning on, its PMOS length lp1 the delay of turning off
* (made by transistors, no delay element). Defaults give a fast driver.
* Ports: IN (0/VH) VH VSS OUT (the switch gate)
.subckt drvn IN VH VSS OUT ln1=0.45u lp1=0.45u
* stage 1: small, its lengths set the edge delays (about 1 ns at 0.45 um, ~30 ns at 20 um)
XM1N X1 IN VSS VSS sg13_hv_nmos w=0.5u l={ln1} ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM1P X1 IN VH VH sg13_hv_pmos w=1u l={lp1} ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stage 2: x4 taper from stage 1's 1.5 um of gate
XM2N X2 X1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2P X2 X1 VH VH sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* stage 3: x5 taper; 2 fingers
XM3N X3 X2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=2.6p pd=10.7u ps=16u
XM3P X3 X2 VH VH sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.4p as=5.2p pd=20.7u ps=31u
* stage 4: drives up to ~2 pF of switch gate in a few ns (NMOS ~90 ohm, PMOS ~120 ohm)
XM4N OUT X3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=44u ps=55u
XM4P OUT X3 VH VH sg13_hv_pmos w=80u l=0.45u ng=8 ad=13.6p as=17p pd=86u ps=107u
.ends drvn
