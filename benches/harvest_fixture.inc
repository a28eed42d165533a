* Shared fixture of the whole-circuit harvest benches (included after the deck's .params).
* Parameters the deck sets: voc (V), vstore (V, the store's precharge), tbeam (s, the beam's
* start, a current zero), tpd (s, PD's step; beyond the run for none), pdinit (PD's level
* before the step as a share of VDDL: 0 = PD rises at tpd, 1 = PD falls at tpd), tpdr (s, PD
* steps back to its first level; after tpd and beyond the run for none), nclk (CLK
* periods from 7.6 us, after which CLK stays low: 14 stops it just after ARMED, 1e6 never).
* Beam: 2 pi fP Cp Voc sin(2 pi fP (t - tbeam)) in parallel with Cp = 18 nF (the bench model).
* Inductor: 2.2 mH with 17.5 ohm in series (Q = 20 at its 25 kHz resonance with Cp), with a
* 1 pF board load at each end; VLI is a zero-volt probe of the inductor current (positive from
* LXA to LXB). Store: 47 uF precharged to vstore. Supplies, CLK, PD and RSTN come through
* source impedance with real edges.
.param cp=18n fp=250 lx=2.2m rlx=17.5 cstore=47u
.param ibeam={2*3.14159265358979*fp*cp*voc}
IBEAM VN VP SIN(0 {ibeam} {fp} {tbeam} 0 0)
CP VP VN {cp}
* inductor and board
LX LXA LXM {lx}
RLX LXM LXI {rlx}
VLI LXI LXB 0
CBA LXA 0 1p
CBB LXB 0 1p
* store: an ideal capacitor (the bench's energy meter) with 0.1 ohm of series resistance,
* precharged to vstore during the first 5 us by a bench current pulse (charge cstore*vstore;
* the operating point is taken at t = 0 with every source at 0 V, where it converges, and .ic
* is not relied on); the supplies ramp up over the first 10 us
.param ipre={cstore*vstore/5u}
CST VST_C 0 {cstore}
IPRE 0 VST_C PWL(0 0 10n {ipre} 5u {ipre} 5.01u 0)
RESR VST_C VST_R 0.1
* zero-volt probe of the current from the store into the macro's VSTORE pin
VSTP VST_R VSTORE 0
* supplies: VCHIP 10 ohm and 100 nF, VDDL 10 ohm and 100 nF (the board's decoupling),
* both ramping from 0 V over the first 10 us
VCHIP vchip_src 0 PWL(0 0 10u {vdd})
RCHIP vchip_src VCHIP 10
CCHIP VCHIP 0 100n
* VDDL's ramp starts at tvddl and VDDL falls back to 0 from tvddloff (s). The defaults below
* keep VDDL up from the start; a deck that moves them sets them after including this file,
* because the last .param wins.
.param tvddl=0 tvddloff=1
VDDLS vddl_src 0 PWL(0 0 10u {vddl} {tvddloff-tvddl} {vddl} {tvddloff-tvddl+10u} 0) td={tvddl}
RDDL vddl_src VDDL 10
CDDL VDDL 0 100n
* 32.768 kHz clock, 20 ns edges, 1 kohm
VCLK clk_src 0 PULSE(0 {vddl} 7.6u 20n 20n 15.24u 30.518u {nclk})
RCLK clk_src CLK 1k
* asynchronous reset released at 20 us, once the supplies are up; PD steps at tpd (see pdinit)
VRST rst_src 0 PWL(0 0 20u 0 20.02u {vddl})
RRST rst_src RSTN 1k
VPD pd_src 0 PWL(0 {pdinit*vddl} {tpd} {pdinit*vddl} {tpd+20n} {(1-pdinit)*vddl}
+ {tpdr} {(1-pdinit)*vddl} {tpdr+20n} {pdinit*vddl})
RPD pd_src PD 1k
* parameter monitors, so that the post script reads the run's settings from the table
VMVOC m_voc 0 {voc}
VMVST m_vstore 0 {vstore}
VMVDD m_vdd 0 {vdd}
VMVDL m_vddl 0 {vddl}
VMTB m_tbeam 0 {tbeam}
VMTPD m_tpd 0 {tpd}
VMTVD m_tvddl 0 {tvddl}
VMTVO m_tvddloff 0 {tvddloff}
* the macro's flags load: a stdcell input and 20 fF of wire each (the deck places XDUT)
CLARM ARMED 0 20f
CLVM VM 0 20f
CLFLT FAULT 0 20f
.include benches/harvest_solver.inc
