.subckt lsup IN VDDL VH VSS OUT OUTB LOCK0 LOCK1 LOCK0B LOCK1B
* input inverter on VDDL gives the complementary drive; lv devices, VDDL is their rail
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XMI2 INB IN VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
* pull-downs: hv NMOS driven by only 1.08 V at ss (Vth ~0.6 V): wide so that they overpower
* the latch PMOS by ~10x at the slow corner
XMN1 XB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 XA INB VSS VSS sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* latch PMOS: narrow and long so that the NMOS wins with 1.08 V on its gate
XMP1 XB XA VH VH sg13_hv_pmos w=0.5u l=1.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 XA XB VH VH sg13_hv_pmos w=0.5u l=1.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverters on VH restore sharp edges for the driver that follows
XMO1 OUT XB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO2 OUT XB VH VH sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 OUTB XA VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMO4 OUTB XA VH VH sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* LOCKOUT
* LOCK0 high (with LOCK0B low) forces OUT low, LOCK1 high (with LOCK1B low) forces OUT high.
* The NMOS pull one latch node and the input that would fight it to VSS, so that a stdcell
* output on a sagging VDDL cannot flip the latch. The PMOS lift the other node to VH, which
* also holds a shifter on VHI while VCHIP, and so LOCK, is still too low to act. All are off
* in normal operation and add only their drains.
XMK0 XA LOCK0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; ~5 x the latch PMOS, small drain
XMC0 IN LOCK0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds IN low against a buf_1
XMK1 XB LOCK1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC1 INB LOCK1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMH0 XB LOCK0B VH VH sg13_hv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak: only leakage opposes it; Vsg <= 0.6 V when VHI > VCHIP
XMH1 XA LOCK1B VH VH sg13_hv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends lsup
