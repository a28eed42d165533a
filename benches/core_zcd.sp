core_zcd: the drawn core's zero-crossing detector through one extraction, VSTORE = {vstore}
.param vstore=1.8
.param slope={20*vstore/2.2m}
.param tzero={30.1448u + 0.114416/slope}
.include cells/core.spice
.include cells/ref.spice
.option method=gear reltol=1e-4

VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10

* controls through 1 kohm, 10 ns edges
RPDH pdh 0 1k
VCMP cmpsrc 0 {vdd}
RCMP cmpsrc cmpen 1k
VPK pksrc 0 {vdd}
RPK pksrc pkrst 1k
VZEN zensrc 0 PWL(0 0 10u 0 10.01u {vdd} {tzero+1u} {vdd} {tzero+1.01u} 0)
RZEN zensrc zen 1k

* LXA through SW3's share: parked, the 2.0 V peak from ZEN's rise, EXT1's quarter cosine, then
* EXT2's -I R_SW3 rising at R_SW3 VSTORE / L (20 ohm, 2.2 mH) through 0 at tzero
VLX lxsrc 0 PWL(
+ 0.0000u 0.000m 9.9900u 0.000m 10.0000u 2000.000m 20.0000u 2000.000m 20.4942u 1993.835m
+ 20.9885u 1975.377m 21.4827u 1944.740m 21.9770u 1902.113m 22.4712u 1847.759m 22.9654u 1782.013m
+ 23.4597u 1705.280m 23.9539u 1618.034m 24.4482u 1520.812m 24.9424u 1414.214m 25.4366u 1298.896m
+ 25.9309u 1175.571m 26.4251u 1044.997m 26.9194u 907.981m 27.4136u 765.367m 27.9078u 618.034m
+ 28.4021u 466.891m 28.8963u 312.869m 29.3906u 156.918m 29.5848u 95.310m 29.7848u 31.781m
+ 29.8848u 0.000m 29.9848u -31.781m 30.0848u -63.553m 30.1348u -79.434m 30.1448u -114.416m
+ {tzero} 0 {tzero+0.3u} {0.3u*slope} {tzero+0.4u} 0 )
RLX lxsrc lxa 10

* the core, biased, pkd parked; its reference and the bias diodes of nvc and vmdiode
XR vchip 0 pdh iref ref
XC vrec lxa vddl vchip 0 iref pkrst zen cmpen peak zc biasok ibn ibv core
XLN ibn ibn vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLV ibv ibv 0 0 sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
RVR vrec 0 10k
CVR vrec 0 2p

* each output drives a stdcell input and 20 fF
XGZ gz zc vddl 0 sg13g2_inv_1
XGP gp peak vddl 0 sg13g2_inv_1
XGB gb biasok vddl 0 sg13g2_inv_1
CWZ zc 0 20f
CWP peak 0 20f
CWB biasok 0 20f

.save v(vddl) v(zc) v(zen) v(lxa) i(vdd)
.tran 2n {tzero+2u} 0 5n
.csparam tz={tzero}

.control
run

* zc_lead_ns: ZC rising minus the zero of LXA in EXT2
let vh = mean(v(vddl))/2
* ZC must be high in EXT1 and fall at its end for EXT2 to start
let zhi = -1
let tfall = -1
let trise = -1
meas tran zhi min v(zc) from=15u to=29u
meas tran tfall when v(zc)=$&vh fall=1 from=25u to=31u
let tlate = tz + 1u
meas tran trise when v(zc)=$&vh rise=1 from=31u to=$&tlate
if zhi > vh
  if tfall > 0
    if trise > 0
      let zc_lead_ns = (trise - tz)*1e9
      echo "zc_lead_ns = $&zc_lead_ns"
    end
  end
end

* SUPPLY CURRENT
* while ZEN is high, less the parked level before it
let ion = 1
let ioff = 1
let ivdd = -i(vdd)
meas tran ion avg ivdd from=12u to=$&tz
meas tran ioff avg ivdd from=5u to=9.9u
if ion ne 1 and ioff ne 1
  let zen_ichip_ua = (ion - ioff)*1e6
  echo "zen_ichip_ua = $&zen_ichip_ua"
end
rusage time
.endc
.end
