blk_pwr: power stage through one extraction, EXT1 -> EXT2 -> IDLE, from a charged Cp into the store

.param vstore=3.0 vcp={vstore+0.1} tshift=0
.param cp=18n lx=2.2m rlx=17.5 cstore=47u

* EXTRACTION TIMING
* Cp starts at VSTORE + 0.1 V, the highest |V_P| that VM conduction leaves. EXT2 starts 100 ns
* after LXA's zero (the zcd and logic delay). LXA's zero takes ~30 ohm in the loop, the current
* at EXT2's start the loss of a tt run (~45 ohm), and IDLE comes at the computed current zero.
.param r1={rlx+13} r2={rlx+28}
.param w0={1/sqrt(lx*cp)} alpha={r1/(2*lx)} wd={sqrt(w0*w0-alpha*alpha)}
.param text1=5u
.param tzero={(1.5707963+atan(alpha/wd))/wd}
.param text2={text1+tzero+100n}
.param i0={vcp*sqrt(cp/lx)*exp(-r2/(2*lx)*tzero)}
.param tidle={text2+(lx/r2)*ln(1+i0*r2/vstore)+tshift}
.param tstop={tidle+10u}

.include cells/lsup.spice
.include cells/drvn.spice
.include cells/drvp.spice
.include cells/drvr.spice
.include cells/pwr.spice
.include cells/vhi.spice
.include cells/vmsece.spice

* abstol 1e-12 because with 1e-15 the store's probe stopped the run in its first ns
* ("timestep too small" at ss_cold and ff_hot). Where both ran, the figures agree.
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

* SUPPLIES
* Every source starts at 0 V and the store and Cp are charged by bench pulses, because an
* operating point with them charged fails at ss_cold and ff_hot (and the fallback drops .ic).
VCHS vchip_s 0 PWL(0 0 1u {vdd})
RCH vchip_s VCHIP 10
CCH VCHIP 0 100n
VDLS vddl_s 0 PWL(0 0 1u {vddl})
RDL vddl_s VDDL 10
CDL VDDL 0 100n
* VREC at the peak until PKRST clamps it in EXT2
VRCS vrec_s 0 PWL(0 0 1u 0 4u {vcp} {text2} {vcp} {text2+20n} 0)
RREC vrec_s VREC 10k
CREC VREC 0 300f
XVHI VCHIP VSTORE VREC VHI 0 vhi

* STORE, 0.1 ohm series resistance (i(vstp) > 0 out of the store)
CST VST_C 0 {cstore}
IPST 0 VST_C PWL(0 0 1u {cstore*vstore/3u} 3u {cstore*vstore/3u} 4u 0)
RESR VST_C VST_R 0.1
VSTP VST_R VSTORE 0

* BEAM, low terminal held by the NVC switch
CP VP VN {cp}
IPCP 0 VP PWL(0 0 1u {cp*vcp/3u} 3u {cp*vcp/3u} 4u 0)
RNVC VN 0 2

* INDUCTOR AND BOARD (i(vli) > 0 from LXA to LXB)
LX LXA LXM {lx}
RLX LXM LXI {rlx}
VLI LXI LXB 0
CBA LXA 0 1p
CBB LXB 0 1p

* CONTROLS
* The logic's 0.5 ns bridge edges into a kit buf_1 and 10 fF of wire, as in seq_cosim
VC1P c1p 0 PWL(0 0 {text1} 0 {text1+0.5n} {vddl} {text2} {vddl} {text2+0.5n} 0)
VC1N c1n 0 0
VC2 c2 0 PWL(0 0 1u {vddl} {text2} {vddl} {text2+0.5n} 0 {tidle} 0 {tidle+0.5n} {vddl})
VC3 c3 0 PWL(0 0 1u {vddl} {text1} {vddl} {text1+0.5n} 0 {text2} 0 {text2+0.5n} {vddl})
VCR cr 0 PWL(0 0 {text2} 0 {text2+0.5n} {vddl} {tidle} {vddl} {tidle+0.5n} 0)
XB1P SW1P c1p VDDL 0 sg13g2_buf_1
XB1N SW1N c1n VDDL 0 sg13g2_buf_1
XB2 SW2 c2 VDDL 0 sg13g2_buf_1
XB3 SW3 c3 VDDL 0 sg13g2_buf_1
XBR SWR cr VDDL 0 sg13g2_buf_1
CW1P SW1P 0 10f
CW1N SW1N 0 10f
CW2 SW2 0 10f
CW3 SW3 0 10f
CWR SWR 0 10f

* i(vspw) > 0 from the store into the power stage; the VDDL lockout released (LOCK low, LOCKB
* at VCHIP)
VSPW VSTORE VST_P 0
XPS VP VN LXA LXB VST_P VCHIP VHI VDDL 0 SW1P SW1N SW2 SW3 SWR GR 0 VCHIP vmsece_pwr

* PARAMETER MONITORS
VMT1 m_text1 0 {text1}
VMT2 m_text2 0 {text2}
VMT3 m_tidle 0 {tidle}
VMVS m_vstore 0 {vstore}
VMVC m_vcp 0 {vcp}
VMCP m_cp 0 {cp}

.tran 10n {tstop} 0 20n

.control
save all
run
rusage all

let t1 = v(m_text1)[0]
let t2 = v(m_text2)[0]
let t3 = v(m_tidle)[0]
let vs = v(m_vstore)[0]
let vc = v(m_vcp)[0]
let cpz = v(m_cp)[0]
let hl = mean(v(vddl))/2
let hc = mean(v(vchip))/2
let t2a = t2 - 20n
let t2b = t2 + 300n
let t3a = t3 - 20n
let t3b = t3 + 300n

* STRESS
meas tran lxbmax max v(lxb)
meas tran lxamin min v(lxa)
let lxaovr = vecmax(v(lxa) - v(vhi))
meas tran vhi2 find v(vhi) at=$&t2
meas tran vhi3 find v(vhi) at=$&t3
let hh2 = vhi2/2
let hh3 = vhi3/2
echo "lxb_max_v = $&lxbmax"
echo "lxa_min_v = $&lxamin"
echo "lxa_over_vhi_v = $&lxaovr"

* DEAD TIMES AND SWR'S TURN-OFF
* gates at mid-swing; release_lead_ns is SWR's pull-up letting go ahead of LXB at VSTORE/2
meas tran tg2f when v(xps.g2)=$&hc fall=1 from=$&t2a to=$&t2b
meas tran tgrf when v(gr)=$&hh2 fall=1 from=$&t2a to=$&t2b
meas tran tgrr when v(gr)=$&hh3 rise=1 from=$&t3a to=$&t3b
meas tran tg2r when v(xps.g2)=$&hc rise=1 from=$&t3a to=$&t3b
meas tran tcrf when v(swr)=$&hl fall=1 from=$&t3a to=$&t3b
meas tran ta4r when v(xps.xdr.a4)=$&hh2 rise=1 from=$&t2a to=$&t2b
let hs = vs/2
meas tran tlxr when v(lxb)=$&hs rise=1 from=$&t2a to=$&t2b
let dead_ext2_ns = (tgrf - tg2f)*1e9
let dead_idle_ns = (tg2r - tgrr)*1e9
let swr_off_ns = (tgrr - tcrf)*1e9
let release_lead_ns = (tlxr - ta4r)*1e9
echo "dead_ext2_ns = $&dead_ext2_ns"
echo "dead_idle_ns = $&dead_idle_ns"
echo "swr_off_ns = $&swr_off_ns"
echo "release_lead_ns = $&release_lead_ns"

* STORE CHARGE
* drawn within 300 ns of each hand-over; transfer_pct over 0.5 Cp vcp^2
let iout = (i(vstp) + abs(i(vstp)))/2
meas tran qout2 integ iout from=$&t2a to=$&t2b
meas tran qout3 integ iout from=$&t3a to=$&t3b
meas tran qnet integ i(vstp) from=$&t1 to=$&t3b
let store_out_ext2_pj = qout2*1e12*vs
let store_out_idle_pc = qout3*1e12
let transfer_pct = 100*(-qnet*vs)/(0.5*cpz*vc*vc)
meas tran iend find i(vli) at=$&t3
let iend_ma = iend*1e3
echo "store_out_ext2_pj = $&store_out_ext2_pj"
echo "store_out_idle_pc = $&store_out_idle_pc"
echo "transfer_pct = $&transfer_pct"
echo "iend_ma = $&iend_ma"

* RESIDUAL
* Cp's voltage once SW1 is off, positive with the peak's polarity
let t2r = t2 + 300n
let vcpz = v(vp) - v(vn)
meas tran vres find vcpz at=$&t2r
let residual_mv = vres*1e3
echo "residual_mv = $&residual_mv"

* IDLE STORE CURRENT
* into the power stage, settled 5-10 us after the return to IDLE; vhi's own draw is in blk_vhi
let tia = t3 + 5u
let tib = t3 + 10u
meas tran iidle avg i(vspw) from=$&tia to=$&tib
let istore_idle_na = iidle*1e9
echo "istore_idle_na = $&istore_idle_na"

set wr_singlescale
set wr_vecnames
wrdata blk_pwr.txt v(xps.xdr.a4) v(lxb) v(lxa) v(gr) v(xps.g2) v(xps.g3) v(xps.g1pp) v(vhi) i(vli) i(vstp) v(swr) v(sw2)
.endc
.end
