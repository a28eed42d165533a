deadstart: the reference and its bias mirror start from a dead VCHIP
* VCHIP ramps 0 -> {vdd} from 10 to 110 us through 10 ohm with PDH low (no kick from a PD
* release); settle_us counts from VCHIP at 90% (100 us) until the reference current stays
* within 5% of its final value (the mean over 360-400 us).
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
RCMPB vchipb cmpenb 1k
RPDHB pdhb 0 1k

* --- instance B: dead start ---
XRB vchipb 0 pdhb irefb ref
VIB irefcb irefb 0
XCB vrecb lxb vddl vchipb 0 irefcb vchipb 0 cmpenb peakb zcb biasokb ibnb ibvb core
CVRB vrecb 0 5p
RLXB lxb 0 20
XLNB ibnb ibnb vchipb vchipb sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLVB ibvb ibvb 0 0 sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XGB1 gb1 biasokb vddl 0 sg13g2_inv_1
CWB1 biasokb 0 20f
CWB4 irefcb 0 20f

.save i(vib) v(biasokb) v(vchipb)

.control
* uic: the unpowered instance leaves nodes that only leakage defines, where the operating
* point fails; every node starts from 0 V
tran 50n 400u uic
* B: dead start, from VCHIP at 90% (100 us)
let ifb = -1
meas tran ifb avg i(vib) from=360u to=400u
* a reference below 5 nA has not started (its design current is 13-35 nA over the corners):
* no figure, so the row fails
if ifb > 5e-9
  let hib = ifb*1.05
  let lob = ifb*0.95
  let tupb = -1
  let tlob = -1
  meas tran tupb when i(vib)=$&hib cross=last
  meas tran tlob when i(vib)=$&lob cross=last
  let tsb = 100u
  if tupb > tsb
    let tsb = tupb
  end
  if tlob > tsb
    let tsb = tlob
  end
  let settle_us = (tsb - 100u)*1e6
  echo "settle_us = $&settle_us"
end
rusage time
.endc
.end
