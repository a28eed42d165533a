blk_ref: reference wake-up, dead start, power-down current, BIASOK and loop gain
* Instance A: ref + core, PDH released at 10 us (CMPEN high): ref_settle_us, iref_na, ipd_na, biasok_us.
* (the dead start and the loop gain are the benches deadstart and refloop)
.include cells/core.spice
.include cells/ref.spice
.option method=gear reltol=1e-4

* supplies through 10 ohm
VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10
VDB vdbsrc 0 PWL(0 0 10u 0 110u {vdd})
RVDB vdbsrc vchipb 10

* controls: 10 ns edges through 1 kohm
VPDH pdhsrc 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)
RPDH pdhsrc pdh 1k
VCMP cmpsrc 0 {vdd}
RCMP cmpsrc cmpen 1k
RCMPB vchipb cmpenb 1k
VPK pksrc 0 {vdd}
RPK pksrc pkrst 1k
RZEN zen 0 1k
RPDHB pdhb 0 1k

* --- instance A: wake-up from PDH ---
VIRA vchip vchipra 0
XRA vchipra 0 pdh irefa ref
VIA irefca irefa 0
XCA vreca lxa vddl vchip 0 irefca pkrst zen cmpen peaka zca biasoka ibna ibva core
CVRA vreca 0 5p
RLXA lxa 0 20
* next stages: nvc's bias diode (PMOS) on IBN, vmdiode's (NMOS) on IBV, stdcell inputs
XLNA ibna ibna vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLVA ibva ibva 0 0 sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XGA1 ga1 biasoka vddl 0 sg13g2_inv_1
XGA2 ga2 peaka vddl 0 sg13g2_inv_1
XGA3 ga3 zca vddl 0 sg13g2_inv_1
CWA1 biasoka 0 20f
CWA2 peaka 0 20f
CWA3 zca 0 20f
CWA4 irefca 0 20f


.save i(vira) i(via) i(vib) v(biasoka) v(biasokb) v(ngc) v(ngd) v(ngb) v(vchipb)

.control
set wr_singlescale
* uic: the unpowered dead-start instance leaves nodes that only leakage defines, and the
* operating point fails at ss_cold; every instance starts from 0 V and PDH holds 10 us
tran 50n 400u uic
* A: final reference current and settling from PDH release (10 us)
let ifin = -1
meas tran ifin avg i(via) from=360u to=400u
if ifin > 0
  let iref_na = ifin*1e9
  echo "iref_na = $&iref_na"
  let hi = ifin*1.05
  let lo = ifin*0.95
  let tup = -1
  let tlo = -1
  meas tran tup when i(via)=$&hi cross=last
  meas tran tlo when i(via)=$&lo cross=last
  let tset = 0
  if tup > tset
    let tset = tup
  end
  if tlo > tset
    let tset = tlo
  end
  if tset > 10u
    let ref_settle_us = (tset - 10u)*1e6
    echo "ref_settle_us = $&ref_settle_us"
  end
end
* power-down current of the ref (PDH high, settled)
let ipd = 1
meas tran ipd avg i(vira) from=5u to=9.5u
if ipd < 1
  let ipd_na = abs(ipd)*1e9
  echo "ipd_na = $&ipd_na"
end
* ref running current from VCHIP (its own branches, IREF excluded)
let iop = 1
meas tran iop avg i(vira) from=360u to=400u
if iop < 1
  let iref_vchip_na = abs(iop)*1e9
  echo "iref_vchip_na = $&iref_vchip_na"
end
* BIASOK rising after release
let tbo = -1
meas tran tbo when v(biasoka)=0.6 rise=1
if tbo > 10u
  let biasok_us = (tbo - 10u)*1e6
  echo "biasok_us = $&biasok_us"
end
.endc
.end
