.subckt drvr IN LXB VH VSS OUT

* FAST CHAIN
XA1N A1 IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small load on the lsup
XA1P A1 IN VH VH sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XA2N A2 A1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; x4 taper
XA2P A2 A1 VH VH sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XA3N A3 A2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=2.6p pd=10.7u ps=16u ; x5 taper
XA3P A3 A2 VH VH sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.4p as=5.2p pd=20.7u ps=31u
XA4N A4 A3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.5p pd=44u ps=55u ; x4 taper into ~0.7 pF: pull-up and sense enable
XA4P A4 A3 VH VH sg13_hv_pmos w=80u l=0.45u ng=8 ad=13.6p as=17p pd=86u ps=107u

* SLOW CHAIN
* The 20 um device has its gate on VH and sits above the input device. As the input device
* itself it coupled IN's falling edge into B1 (0.9 V below VSS), which held the backup
* pull-down on past the pull-up's turn-on.
XB1L B1 VH BF VSS sg13_hv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 20 um: ~20 ns to turn SWR on
XB1N BF IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1P B1 IN VH VH sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2N B2 B1 VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; x4 taper
XB2P B2 B1 VH VH sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB3N B3 B2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=2.6p pd=10.7u ps=16u ; x5 taper
XB3P B3 B2 VH VH sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.4p as=5.2p pd=20.7u ps=31u
XB4N B4 B3 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u ; falls with A4 at turn-off
XB4P B4 B3 VH VH sg13_hv_pmos w=40u l=0.45u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u

* OUTPUT
XOP OUT A4 VH VH sg13_hv_pmos w=160u l=0.45u ng=16 ad=27.2p as=30.6p pd=172u ps=194u ; SWR off in ~2.5 ns, as drvp's
XON OUT B4 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=13.6p as=15.3p pd=88u ps=99u ; holds SWR on through EXT2

* LXB SENSE
* OUT is pulled down as soon as LXB passes an NMOS threshold, that is once SW2 has let go,
* so that SWR conducts as LXB reaches VSTORE. The pull-up lets go ~2 ns before SW2 does (its
* gate is lighter), so the pair never fights it.
XSE OUT A4 NS VSS sg13_hv_nmos w=80u l=0.45u ng=8 ad=13.6p as=17p pd=86u ps=107u ; with XSL: ~2 pF of SWR gate in 0.5 ns
XSL NS LXB VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 ad=13.6p as=17p pd=86u ps=107u ; 0.2 pF on LXB
.ends drvr
