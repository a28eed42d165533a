blk_vhi: highest-rail selector from power-up through rails 30 mV apart, with a gate load on VHI

.param vstore=3.0

.include cells/lsup.spice
.include cells/drvp.spice
.include cells/vhi.spice

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* PHASES
* The store is up first, and VREC is charged to it as the VM diode's pass PMOS does, until VCHIP
* ramps at 20 us (VDDL late). PKRST then clamps VREC. The bias settles by 300 us. Phase A holds
* VSTORE at {vstore}, phase B puts it 30 mV over VCHIP, phase C 30 mV under. The gap is read just
* before VCHIP ramps and at the end of each phase, and the load switches once in phase A.
.param tchip=20u ta=480u tb=880u tc=1280u
.param tl1=400u tl2=420u

* SUPPLIES
VCHS vchip_s 0 PWL(0 0 {tchip} 0 {tchip+10u} {vdd})
RCH vchip_s VCHIP 10
CCH VCHIP 0 100n
VDLS vddl_s 0 PWL(0 0 1u {vddl})
RDL vddl_s VDDL 10
CDL VDDL 0 100n
VSTS vst_s 0 PWL(0 0 1u {vstore} 500u {vstore} 501u {vdd+0.03} 900u {vdd+0.03} 901u {vdd-0.03})
RST vst_s VSTORE 10
CST VSTORE 0 100n
VRCS vrec_s 0 PWL(0 0 1u 0 3u {vstore} {tchip+20u} {vstore} {tchip+21u} 0)
RREC vrec_s VREC 10k
CREC VREC 0 300f

* SELECTOR
* i(vpc), i(vps) > 0 into vhi's rail pins
VPC VCHIP VCH_P 0
VPS VSTORE VST_P 0
XVHI VCH_P VST_P VREC VHI 0 vhi
CWVHI VHI 0 300f

* LOAD
* A shifter and a driver on VHI into 1.9 pF, the gate of SWR
VLD ld 0 PWL(0 0 {tl1} 0 {tl1+0.5n} {vddl} {tl2} {vddl} {tl2+0.5n} 0)
XBLD LDB ld VDDL 0 sg13g2_buf_1
CWLD LDB 0 10f
XLLD LDB VDDL VHI 0 LDH LDHB 0 0 VHI VHI lsup
XDLD LDH VHI 0 GL drvp
XGL GL 0 cap_cmim w=35u l=35u

* PARAMETER MONITORS
VMTU m_tchip 0 {tchip}
VMTA m_ta 0 {ta}
VMTB m_tb 0 {tb}
VMTC m_tc 0 {tc}
VMT1 m_tl1 0 {tl1}
VMT2 m_tl2 0 {tl2}

.tran 1u {tc} 0 2u

.control
save v(vhi) v(vchip) v(vstore) i(vpc) i(vps) v(m_tchip) v(m_ta) v(m_tb) v(m_tc) v(m_tl1) v(m_tl2)
run

let tu = v(m_tchip)[0] - 1u
let ta = v(m_ta)[0]
let tb = v(m_tb)[0]
let tc = v(m_tc)[0]
let t1 = v(m_tl1)[0]
let t2 = v(m_tl2)[0]

* POWER-UP
let tpu = t1 - 20u
meas tran vhimax max v(vhi) from=0 to=$&tpu
echo "vhi_powerup_max_v = $&vhimax"

* GAP TO THE TOP RAIL
let top = (v(vchip) + v(vstore) + abs(v(vchip) - v(vstore)))/2
let gap = top - v(vhi)
meas tran gapu find gap at=$&tu
meas tran gapa find gap at=$&ta
meas tran gapb find gap at=$&tb
meas tran gapc find gap at=$&tc
let gapmax = gapu
if gapa gt gapmax
  let gapmax = gapa
end
if gapb gt gapmax
  let gapmax = gapb
end
if gapc gt gapmax
  let gapmax = gapc
end
let vhi_gap_mv = 1e3*gapmax
echo "vhi_gap_mv = $&vhi_gap_mv"

* STATIC CURRENT
* both rail pins, phase A before the load switches
let tsa = t1 - 80u
let tsb = t1 - 20u
meas tran ichip avg i(vpc) from=$&tsa to=$&tsb
meas tran istore avg i(vps) from=$&tsa to=$&tsb
let vhi_static_na = (ichip + istore)*1e9
let vhi_store_na = istore*1e9
echo "vhi_static_na = $&vhi_static_na"
echo "vhi_store_na = $&vhi_store_na"

* GATE LOAD
* VHI's dip as the driver pulls the gate up, and its gap 1 us later
let tla = t2
let tlb = t2 + 1u
meas tran vhidip min v(vhi) from=$&tla to=$&tlb
meas tran toplb find top at=$&tlb
meas tran vhilb find v(vhi) at=$&tlb
let vhi_load_dip_mv = 1e3*(toplb - vhidip)
let vhi_load_gap_mv = 1e3*(toplb - vhilb)
echo "vhi_load_dip_mv = $&vhi_load_dip_mv"
echo "vhi_load_gap_mv = $&vhi_load_gap_mv"

rusage time
.endc
.end
