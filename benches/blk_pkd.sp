blk_pkd: peak detector on a rectified 250 Hz half cycle
* core_bias and ref as in the core; four core_pkd instances on one bias line:
*   1: VREC amplitude 1.0 V, 2: 2.0 V (trip_mv, delay_us), 3: 80 mV (must not fire: below ~100 mV),
*   4: 1.0 V with PKRST held high (must not fire), 5: CMPEN low, PBG at VCHIP, PKRST high
*   (parked: ipkd_off_na).
* qual_mv: VT at which instance 1 qualifies.
* VREC is the positive half of a 250 Hz sine (peak at 1 ms) through 10 kohm; PKRST (a level)
* clamps until 50 us and again from 1.6 ms. Loads: stdcell input plus 20 fF on each PEAK.
.include cells/core.spice
.include cells/ref.spice
* trtol=1 (default 7): with the looser truncation-error control some mismatch samples
* stopped with "timestep too small" at the PEAK edge
.option method=gear reltol=1e-4 trtol=1

VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10

* controls through 1 kohm, 10 ns edges
RPDH pdh 0 1k
VCMP cmpsrc 0 {vdd}
RCMP cmpsrc cmpen 1k
VPK pksrc 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 1.6m 0 1.60001m {vdd})
RPK pksrc pkrst 1k
VPKH pkhsrc 0 {vdd}
RPKH pkhsrc pkrsth 1k

* bias
XR vchip 0 pdh iref ref
XB vchip 0 vddl iref cmpen pbg nbd ibn ibv biasok core_bias
XLN ibn ibn vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLV ibv ibv 0 0 sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* estimated wire loads inside core
CWPBG pbg 0 50f
CWIREF iref 0 20f

* VREC sources: positive half cycle, 10 kohm source impedance, NVC output ~2 pF
VS1 s1 0 SIN(0 1.0 250 0 0 0)
RS1 s1 vrec1 10k
CV1 vrec1 0 2p
VS2 s2 0 SIN(0 2.0 250 0 0 0)
RS2 s2 vrec2 10k
CV2 vrec2 0 2p
VS3 s3 0 SIN(0 0.08 250 0 0 0)
RS3 s3 vrec3 10k
CV3 vrec3 0 2p
RS4 s1 vrec4 10k
CV4 vrec4 0 2p

VI1 vchip vchip1 0
XP1 vrec1 vddl vchip1 0 pbg pkrst cmpen peak1 core_pkd
XP2 vrec2 vddl vchip 0 pbg pkrst cmpen peak2 core_pkd
XP3 vrec3 vddl vchip 0 pbg pkrst cmpen peak3 core_pkd
XP4 vrec4 vddl vchip 0 pbg pkrsth cmpen peak4 core_pkd
* instance 5: CMPEN low, PKRST high (parked, as the sequencer holds it), for the disabled current
RCM5 cmpen5 0 1k
VI5 vchip vchip5 0
RS5 s1 vrec5 10k
CV5 vrec5 0 2p
XP5 vrec5 vddl vchip5 0 pbg5 pkrsth cmpen5 peak5 core_pkd
RPB5 vchip pbg5 1k
XG5 g5 peak5 vddl 0 sg13g2_inv_1
CW5 peak5 0 20f
XG1 g1 peak1 vddl 0 sg13g2_inv_1
XG2 g2 peak2 vddl 0 sg13g2_inv_1
XG3 g3 peak3 vddl 0 sg13g2_inv_1
XG4 g4 peak4 vddl 0 sg13g2_inv_1
CW1 peak1 0 20f
CW2 peak2 0 20f
CW3 peak3 0 20f
CW4 peak4 0 20f

.save v(vchip) v(xp1.qb) v(vddl) v(vrec1) v(vrec2) v(peak1) v(peak2) v(peak3) v(peak4) v(xp1.vt) v(xp2.vt) i(vi1) i(vi5)

.control
set wr_singlescale
tran 100n 1.7m 0 0.5u
let vh = mean(v(vddl))/2
* instance 1: amplitude 1.0 V
let vm1 = -1
let tf1 = -1
meas tran vm1 max v(vrec1) from=0.5m to=1.5m
meas tran tf1 when v(peak1)=$&vh rise=1
if tf1 > 0.5m
  let vr1 = -1
  let vt1 = -1
  meas tran vr1 find v(vrec1) at=$&tf1
  meas tran vt1 find v(xp1.vt) at=$&tf1
  let trip1_mv = (vm1 - vr1)*1e3
  let held1_mv = (vt1 - vr1)*1e3
  let holderr1_mv = (vm1 - vt1)*1e3
  let delay1_us = (tf1 - 1m)*1e6
  echo "trip1_mv = $&trip1_mv"
  echo "held1_mv = $&held1_mv"
  echo "holderr1_mv = $&holderr1_mv"
  echo "delay1_us = $&delay1_us"
end
* instance 2: amplitude 2.0 V
let vm2 = -1
let tf2 = -1
meas tran vm2 max v(vrec2) from=0.5m to=1.5m
meas tran tf2 when v(peak2)=$&vh rise=1
if tf2 > 0.5m
  let vr2 = -1
  let vt2 = -1
  meas tran vr2 find v(vrec2) at=$&tf2
  meas tran vt2 find v(xp2.vt) at=$&tf2
  let trip2_mv = (vm2 - vr2)*1e3
  let held2_mv = (vt2 - vr2)*1e3
  let holderr2_mv = (vm2 - vt2)*1e3
  let delay2_us = (tf2 - 1m)*1e6
  echo "trip2_mv = $&trip2_mv"
  echo "held2_mv = $&held2_mv"
  echo "holderr2_mv = $&holderr2_mv"
  echo "delay2_us = $&delay2_us"
end
* any PEAK before the peak (false fire), below 100 mV, or under PKRST: 1 = fired
let pmax3 = 10
let pmax4 = 10
let pearly1 = 10
meas tran pmax3 max v(peak3) from=1u to=1.7m
meas tran pmax4 max v(peak4) from=1u to=1.7m
meas tran pearly1 max v(peak1) from=1u to=0.98m
if pmax3 < 5
  let fires_lowamp = pmax3 gt vh
  echo "fires_lowamp = $&fires_lowamp"
end
if pmax4 < 5
  let fires_pkrst = pmax4 gt vh
  echo "fires_pkrst = $&fires_pkrst"
end
if pearly1 < 5
  let fires_early = pearly1 gt vh
  echo "fires_early = $&fires_early"
end
* qualifier threshold: VT where QB falls (instance 1, VT rising)
let vq = mean(v(vchip))/2
let tq1 = -1
meas tran tq1 when v(xp1.qb)=$&vq fall=1 from=50u to=0.9m
if tq1 > 50u
  let vtq = -1
  meas tran vtq find v(xp1.vt) at=$&tq1
  let qual_mv = vtq*1e3
  echo "qual_mv = $&qual_mv"
end
* pkd current from VCHIP (instance 1)
let ip1 = 1
meas tran ip1 avg i(vi1) from=0.1m to=1.5m
if ip1 < 1
  let ipkd_na = abs(ip1)*1e9
  echo "ipkd_na = $&ipkd_na"
end
let ip5 = 1
meas tran ip5 avg i(vi5) from=0.1m to=1.5m
if ip5 < 1
  let ipkd_off_na = abs(ip5)*1e9
  echo "ipkd_off_na = $&ipkd_off_na"
end
.endc
.end
