nvc: the NVC on a beam model, one latch set per half cycle and the trip below VSS
.include cells/nvc.spice
.include cells/ref.spice
* trtol=1 as in the vmd bench, whose mismatch runs stopped with "timestep too small" without it
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=1

.param voc=1.0 fp=250 cp=18n
.param ipk={2*3.14159265*fp*cp*voc}
.param tbeam=100u
.param tpeak={tbeam+0.5/fp}
.param text={tpeak+5u}
.param tend={text+30u}
.param tclr={tend+5u}
* The second latch sets 0.25-0.86 ms after the clear (later at low Voc and cold), because the
* low terminal goes below VSS only once the beam has built up a fraction of Voc on Cp.
.param tstop={tclr+0.4m+0.25m/voc}

* SUPPLIES
* Every source ramps from 0 V, so the operating point is all zeros and the reference starts by
* its own kick.
VCHS vchip_s 0 PWL(0 0 10u {vdd})
RCH vchip_s VCHIP 10
CCH VCHIP 0 100n
VDLS vddl_s 0 PWL(0 0 10u {vddl})
RDL vddl_s VDDL 10
CDL VDDL 0 100n

* BIAS
* The reference sinks its current straight from the NVC's IB diode, as core's 1:1 IBN copy does.
RPDH PDH 0 1k
XREF VCHR 0 PDH IBR ref
* zero-volt probes: the reference's own supply current and the bias current
VPRF VCHIP VCHR 0
VPIB IBN IBR 0
CWIB IBN 0 30f

* BEAM
* A current source across the terminals starts at tbeam from an empty Cp: VN is the low
* terminal up to the peak at tpeak,
* VP after it.
IBEAM VN VP sin(0 {ipk} {fp} {tbeam})
CPZ VP VN {cp}
* pad, SW1 transmission gates and wire on each terminal
CVP VP 0 10p
CVN VN 0 10p

* CONTROLS
* 10 ns edges through 10 kohm and 100 fF, as from a level shifter. NRST clears the latches after
* the supplies are up and in a 0.4 us pulse 5 us after the extraction (EXT2's length), as nclr
* makes it.
VENS en_s 0 PWL(0 0 1u 0 1.01u {vdd})
RENS en_s ENN 10k
CEN ENN 0 100f
VNRS nr_s 0 PWL(0 0 50u 0 50.01u {vdd} {tclr} {vdd} {tclr+10n} 0 {tclr+0.4u} 0 {tclr+0.41u} {vdd})
RNRS nr_s NRST 10k
CNR NRST 0 100f
RPARK PARK 0 10k
CPARK PARK 0 100f

* THE NVC
XNVC VP VN VREC VCHIP VDDL 0 IBN ENN NRST PARK POLP POLN nvc

* LOADS
* VREC: pkd attenuator, vmdiode input and wire
CVREC VREC 0 1.7p
* POLP, POLN: a stdcell input and wire each
XBP bpolp POLP VDDL 0 sg13g2_buf_1
XBN bpoln POLN VDDL 0 sg13g2_buf_1
CWP POLP 0 10f
CWN POLN 0 10f

* EXTRACTION STAND-IN
* A kit NMOS and 220 ohm empty Cp from the high terminal VP in 30 us after the peak (0.1 % left);
* the current returns through VN's switch.
VGX gx_s 0 PWL(0 0 {text} 0 {text+10n} {vdd} {tend} {vdd} {tend+10n} 0)
RGX gx_s GX 1k
RXP VP DXP 220
XFX DXP GX 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* PKRST STAND-IN
* VREC is clamped through the extraction and whenever no POL is high (NOR of POLP, POLN).
XCX VREC GX 0 0 sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN1 N1 POLP VDDL VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 PKR POLN N1 VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 PKR POLP 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN4 PKR POLN 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCM VREC PKR 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* PARAMETER MONITORS
VMTB m_tbeam 0 {tbeam}
VMTX m_text 0 {text}
VMTE m_tend 0 {tclr+0.4u}

.save v(VP) v(VN) v(POLP) v(POLN) v(VDDL) i(vchs) i(vprf) i(vpib) v(m_tbeam) v(m_text) v(m_tend)

.tran 1u {tstop} 0 2u

.control
run

let tb = v(m_tbeam)[0]
let tx = v(m_text)[0]
let te = v(m_tend)[0]
let tlast = vecmax(time)
let hl = mean(v(vddl))/2

* LATCH SETS
* half cycle 1 (from the beam's start to the extraction): POLN once, POLP never; half cycle 2
* (from the clear's end to the end): POLP once, POLN never
let n = length(time)
let tt = time[1,n-1]
let zp = v(polp) gt hl
let zn = v(poln) gt hl
let ep = (zp[1,n-1] - zp[0,n-2]) gt 0.5
let en = (zn[1,n-1] - zn[0,n-2]) gt 0.5
let w1 = (tt ge tb) * (tt lt tx)
let w2 = (tt gt te) * (tt le tlast)
let m = n - 1
let sn1 = mean(en*w1)*m
let sp1 = mean(ep*w1)*m
let sp2 = mean(ep*w2)*m
let sn2 = mean(en*w2)*m
echo "half cycle 1: POLN sets $&sn1, POLP sets $&sp1"
echo "half cycle 2: POLP sets $&sp2, POLN sets $&sn2"
if tlast gt te + 99u
  let one = (abs(sn1 - 1) lt 0.1) * (sp1 lt 0.1) * (abs(sp2 - 1) lt 0.1) * (sn2 lt 0.1)
  echo "one_set_per_half = $&one"
end

* TRIP
* the low terminal's lowest level in the 100 us before its POL rises, in mV below VSS
let t1 = -1
let t2 = -1
meas tran t1 when v(poln)=$&hl rise=1 from=$&tb to=$&tx
meas tran t2 when v(polp)=$&hl rise=1 from=$&te to=$&tlast
if t1 > 0 and t2 > 0
  let a1 = t1 - 100u
  let b1 = t1 + 2u
  let a2 = t2 - 100u
  let b2 = t2 + 2u
  let v1 = 1e9
  let v2 = 1e9
  meas tran v1 min v(vn) from=$&a1 to=$&b1
  meas tran v2 min v(vp) from=$&a2 to=$&b2
  if v1 < 1e9 and v2 < 1e9
    let d1 = -v1*1e3
    let d2 = -v2*1e3
    let dmin = (d1 lt d2)*d1 + (d1 ge d2)*d2
    let dmax = (d1 lt d2)*d2 + (d1 ge d2)*d1
    echo "trip_half1_mv = $&d1"
    echo "trip_half2_mv = $&d2"
    echo "trip_mv = $&dmin"
    echo "trip_deep_mv = $&dmax"
  end
end

* SUPPLY CURRENT
* the NVC's own, bias excluded, over the first half cycle once the reference has settled
let ta = tb + 50u
let inv = 1
let inet = -i(vchs) - i(vprf) - i(vpib)
meas tran inv avg inet from=$&ta to=$&tx
if inv ne 1
  let ichip_na = inv*1e9
  echo "ichip_na = $&ichip_na"
end
rusage time
.endc
.end
