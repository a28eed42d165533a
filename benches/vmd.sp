vmd: VM diode through one beam half cycle into the store, turn-off against the beam current's zero
.include cells/vmdiode.spice
.include cells/vhi.spice
.include cells/ref.spice
* trtol=1: with the default, some mismatch samples stopped with "timestep too small" at EN's
* rise or at the comparator's flips
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=1

.param voc=2.0 vstore=2.5 fp=250 cp=18n
.param ipk={2*3.14159265*fp*cp*voc}
.param tzero={0.5/fp}
.param tenoff={tzero+150u}
.param tstop={tzero+300u}

* SUPPLIES
* Every source ramps from 0 V, so the operating point is all zeros and the reference starts by
* its own kick.
VCHS vchip_s 0 PWL(0 0 10u {vdd})
RCH vchip_s VCHIP 10
CCH VCHIP 0 100n
VDLS vddl_s 0 PWL(0 0 10u {vddl})
RDL vddl_s VDDL 10
CDL VDDL 0 100n

* STORE
* 47 uF with 0.1 ohm ESR, charged to VSTORE by a bench pulse in the first 4 us, because with it
* precharged the operating point draws it down through the unpowered cells; i(vstp) > 0 is
* charge out of the store
CST VST_C 0 47u
IPST 0 VST_C PWL(0 0 1u {47u*vstore/3u} 3u {47u*vstore/3u} 4u 0)
RESR VST_C VST_R 0.1
VSTP VST_R VSTORE 0
CWST VSTORE 0 1p

* BEAM AND NVC STAND-IN
* The beam current charges Cp from empty: |V_P| = Voc (1 - cos wt) peaks at the current's zero,
* tzero. The low terminal is held at VSS by its NVC switch, so the NVC is its conducting PMOS
* (gate on the low terminal, well on VREC).
IBEAM 0 VP sin(0 {ipk} {fp})
CPZ VP 0 {cp}
RLK VP 0 1g
CVP VP 0 10p
XNP VREC 0 VP VREC sg13_hv_pmos w=80u l=0.45u ng=8 ad=16.7p as=16.7p pd=93.34u ps=93.34u
* VREC: pkd attenuator (~1.1 pF in series) and wire
CVREC VREC 0 1.4p

* REFERENCE AND BIAS MIRROR
* The reference as in the macro, and a copy of core_bias's diode and IBV source (4/8 um PMOS)
RPDH PDH 0 1k
XREF VCHIP 0 PDH IREF ref
XBD IREF IREF VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBV IBS IREF VCHIP VCHIP sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VIB IBS IBV 0
CWIV IBV 0 30f

* HIGHEST RAIL
XVHI VCHIP VSTORE VREC VHI 0 vhi
CVHI VHI 0 3p

* ENABLE
* VMEN through its shifter (10 kohm, 30 fF): high once the bias is up, low 150 us after the
* current's zero, as in an extraction
VENS en_s 0 PWL(0 0 100u 0 100.01u {max(vdd, vstore)} {tenoff} {max(vdd, vstore)} {tenoff+10n} 0)
RENS en_s EN 10k
CEN EN 0 30f

* THE VM DIODE
* VSS through a probe: i(vssp) is everything the cell draws
XVM VREC VSTORE VHI VDDL VSSM IBV EN VMON vmdiode
VSSP VSSM 0 0

* VMON: a stdcell input and wire
XVMB vmb VMON VDDL 0 sg13g2_buf_1
CVMON VMON 0 10f

* PARAMETER MONITORS
VMTZ m_tzero 0 {tzero}
VMTE m_tenoff 0 {tenoff}

.save v(VP) v(VREC) v(VSTORE) v(VMON) v(VDDL) v(VHI) v(xvm.pg) i(vstp) i(vssp) i(vib) v(m_tzero) v(m_tenoff)

.tran 1u {tstop} 0 2u

.control
run

let tz = v(m_tzero)[0]
let te = v(m_tenoff)[0]
let hl = mean(v(vddl))/2
let tlast = vecmax(time)

* TURN-ON AND TURN-OFF
* from before EN rises, so that a glitch at EN's rise counts as the turn-on and turn-off
let tr = -1
let tf = -1
meas tran tr when v(vmon)=$&hl rise=1 from=50u to=$&te
meas tran tf when v(vmon)=$&hl fall=1 from=50u to=$&te
if tr > 0 and tf > tr
  let off_us = (tf - tz)*1e6
  let on_us = (tf - tr)*1e6
  echo "turnoff_us = $&off_us"
  echo "ontime_us = $&on_us"
  let dvs = v(vrec) - v(vstore)
  let von = -1e9
  let voff = -1e9
  meas tran von find dvs at=$&tr
  meas tran voff find dvs at=$&tf
  if von > -1e9 and voff > -1e9
    let von_mv = von*1e3
    let voff_mv = voff*1e3
    echo "on_drop_mv = $&von_mv"
    echo "off_drop_mv = $&voff_mv"
  end
  let dps = v(vp) - v(vstore)
  let vend = -1e9
  meas tran vend find dps at=$&tf
  if vend > -1e9
    let end_drop_mv = vend*1e3
    echo "end_drop_mv = $&end_drop_mv"
  end
end

* REVERSE CHARGE
* charge out of the store from the zero until EN falls, the cell's own draw included
let iout = i(vstp)*(i(vstp) gt 0)
let qrev = -1
meas tran qrev integ iout from=$&tz to=$&te
if qrev ge 0
  let qrev_nc = qrev*1e9
  echo "reverse_nc = $&qrev_nc"
end

* CURRENT
* mean over the half cycle from the bias's settling to EN's fall, and with EN low
let ta = te - 2m
let ivss = -1
meas tran ivss avg i(vssp) from=$&ta to=$&te
if ivss ne -1
  let ivss_na = ivss*1e9
  echo "current_na = $&ivss_na"
  let ibon = -1
  meas tran ibon avg i(vib) from=$&ta to=$&te
  if ibon ne -1
    let comparator_na = (ivss - ibon)*1e9
    echo "comparator_na = $&comparator_na"
  end
end
let tb = te + 100u
let ioff = -1
let ibias = -1
meas tran ioff avg i(vssp) from=$&tb to=$&tlast
meas tran ibias avg i(vib) from=$&tb to=$&tlast
if ioff ne -1 and ibias ne -1
  let ioff_na = (ioff - ibias)*1e9
  echo "en_low_comparator_na = $&ioff_na"
end
let gdrop = v(vhi) - v(xvm.pg)
let gmax = -1e9
meas tran gmax max gdrop from=$&tb to=$&tlast
if gmax > -1e9
  let gate_mv = gmax*1e3
  echo "en_low_gate_below_vhi_mv = $&gate_mv"
end
rusage time
.endc
.end
