.subckt nclr NRSTB ZEN VCHIP VSS NRSTO

* ---- SLOW COPY OF ZEN
* D rises within ns of ZEN and falls 0.3-0.5 us after it, so PULSE = D AND NOT ZEN clears the
* latches once at the end of every extraction without a CLK edge.
XIZP ZB ZEN VCHIP VCHIP sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; plain inverter
XIZN ZB ZEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; plain inverter
XDP D ZB VCHIP VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; charges D within ns as ZEN rises
XDN D ZB VSS VSS sg13_hv_nmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak discharge: sets the pulse width with XCD
XCD D VSS cap_cmim w=20u l=20u ; ~0.6 pF: D reaches mid-rail 0.3-0.5 us after ZEN falls (tt 0.36, ss_cold 0.46, ff_hot 0.31)

* ---- SQUARING
XSP DB D VCHIP VCHIP sg13_hv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound
XSN DB D VSS VSS sg13_hv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long: crowbar bound, trip near mid-rail

* ---- PULSE
XP1 PX DB VCHIP VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pull-up, 2x for the stack
XP2 PULSE ZEN PX VCHIP sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pull-up
XN1 PULSE DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XN2 PULSE ZEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down

* ---- NRSTO = NRST AND NOT PULSE
XO1 OX NRSTB VCHIP VCHIP sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pull-up, 2x for the stack
XO2 NRSTO PULSE OX VCHIP sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pull-up
XO3 NRSTO NRSTB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-down
XO4 NRSTO PULSE VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-down
.ends nclr
