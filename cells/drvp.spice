* drvp: tapered, inverting gate driver for an sg13_hv PMOS power switch, on rail VH.
* IN high = switch on (OUT low). Stage 1 is the timing stage of the non-overlap: its NMOS
* length ln1 sets the delay of the switch turning on, its PMOS length lp1 the delay of
* turning off (made by transistors, no delay element). Defaults give a fast driver.
* Ports: IN (0/VH) VH VSS OUT (the switch gate)
.subckt drvp IN VH VSS OUT ln1=0.45u lp1=0.45u
* stage 1: small, its lengths set the edge delays
XM1N X1 IN VSS VSS sg13_hv_nmos w=0.5u l={ln1} ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM1P X1 IN VH VH sg13_hv_pmos w=1u l={lp1} ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stage 2: x4 taper
XM2N X2 X1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2P X2 X1 VH VH sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* stage 3: x5 taper; 2 fingers
XM3N X3 X2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=2.6p pd=10.7u ps=16u
XM3P X3 X2 VH VH sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.4p as=5.2p pd=20.7u ps=31u
* stage 4: x4 taper, drives stage 5
XM4N X4 X3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=44u ps=55u
XM4P X4 X3 VH VH sg13_hv_pmos w=80u l=0.45u ng=8 ad=13.6p as=17p pd=86u ps=107u
* stage 5: drives up to ~4 pF of PMOS switch gate (the SWR and SW1 PMOS) in a few ns
XM5N OUT X4 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=13.6p as=15.3p pd=88u ps=99u
XM5P OUT X4 VH VH sg13_hv_pmos w=160u l=0.45u ng=16 ad=27.2p as=30.6p pd=172u ps=194u
.ends drvp
