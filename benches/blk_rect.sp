blk_rect: beam-side cells nvc, vmdiode and vhi on a piezo beam model, extraction stood in by a fixture
* The beam: I = 2 pi fP Cp Voc sin(2 pi fP t) into VP, in parallel with Cp = 18 nF, starting
* from an empty Cp: |VP - VN| peaks (beam current zero) at t = k x 2 ms; VP is the high
* terminal in (0, 2 ms), VN in (2, 4 ms), and so on. 15 us after each peak (time for VMON to
* fall by itself) a fixture (kit NMOS and 220 ohm, 20 us: ~10 mA peak, 1 % left) discharges
* the high terminal to VSS, so the extraction current returns through the low terminal's NVC
* switch; vmdiode EN is low from then to 42 us, NRST low 37-42 us, and kit-NMOS clamps on
* VREC stand in for PKRST (15-42 us, then until one POL is high).
* Runs: Voc 2.0 (VM with VSTORE 2.5), 1.0 and 0.4 (SECE only), 12.1 ms each, measured over
* t = 4-12 ms (the last two beam periods); then EN low, PARK high, settled (PD-like).

.param voc=2.0 vstore=2.5 pdm=0
.param fp=250 cpz=18n
.param ipk='2*3.14159265*fp*cpz*voc'
.param vhen='max(vdd, vstore)'

.include cells/nvc.spice
.include cells/vmdiode.spice
.include cells/vhi.spice

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* ---- supplies through source impedance ----
Vchip vchip_s 0 {vdd}
Rchip vchip_s VCHIP 10
Cchip VCHIP 0 1n
Vddl vddl_s 0 {vddl}
Rddl vddl_s VDDL 10
Cddl VDDL 0 1n
* store: 2.5 V through 1 ohm; i(vst) > 0 is charge into the store
Vst vst_s 0 {vstore}
Rst vst_s VSTORE 1

* ---- beam model ----
Ibeam VN VP sin(0 {ipk} {fp})
Cpz VP VN {cpz}
* loads on the beam terminals: pwr SW1 transmission gates, pad and wire (10 pF each)
Cvp VP 0 10p
Cvn VN 0 10p

* ---- bias currents as the core gives them (zero in PD: CMPEN low) ----
* nvc: core sinks 20 nA from IB
Ibn IBN 0 {20n*(1-pdm)}
* vmdiode: core sources 20 nA into IB from VCHIP
Ibv VCHIP IBV {20n*(1-pdm)}

* ---- control inputs: 10 ns edges through 10 kohm (a small lsup output; 1 kohm edges into
* gate-only nodes stopped ngspice at ff_hot) ----
* nvc EN (VCHIP level): high after 1 us. vmdiode EN (VHI level): low in each extraction
* (15-42 us after each peak: VMEN = 0 in EXT1 and EXT2). Both low in PD.
Ven en_s 0 pulse(0 {vdd*(1-pdm)} 1u 10n 10n 1 2)
Ren en_s ENN 10k
Venv env_s 0 pulse({vhen*(1-pdm)} 0 15u 10n 10n 27u 2m)
Renv env_s ENV 10k
* NRST low 37-42 us after each peak (and at start); held low in PD (parked outputs)
Vnr nr_s 0 pulse({vdd*(1-pdm)} 0 37u 10n 10n 5u 2m)
Rnr nr_s NRST 10k
* PARK: high in PD only
Vpk pk_s 0 {vdd*pdm}
Rpk pk_s PARK 10k

* ---- the cells ----
Xnvc VP VN VREC VCHIP VDDL 0 IBN ENN NRST PARK POLP POLN nvc
Xvm VREC VSTORE VHI VDDL 0 IBV ENV VMON vmdiode
Xvhi VCHIP VSTORE VREC VHI 0 vhi

* ---- next-stage and wire loads ----
* VREC: core pkd input and track switch 1 pF, wire 0.3 pF
Cvrec VREC 0 1.3p
* VHI: pwr gates and drivers on VHI (about 3 pF)
Cvhi VHI 0 3p
* logic inputs and wires
Cpolp POLP 0 20f
Cpoln POLN 0 20f
Cvmon VMON 0 20f
* control and bias wires from the sequencer's shifters and the core (~100 fF each, ~50 fF)
Cenn ENN 0 100f
Cenv ENV 0 100f
Cnrst NRST 0 100f
Cpark PARK 0 100f
Cibn IBN 0 50f
Cibv IBV 0 50f

* ---- extraction stand-in: discharge the high terminal 15-35 us after each peak ----
Vgxp gxp_s 0 pulse(0 {vdd} 2.015m 10n 10n 20u 4m)
Rgxp gxp_s GXP 1k
Rxp VP DXP 220
XFXP DXP GXP 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
Vgxn gxn_s 0 pulse(0 {vdd} 4.015m 10n 10n 20u 4m)
Rgxn gxn_s GXN 1k
Rxn VN DXN 220
XFXN DXN GXN 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
* PKRST stand-in, as the sequencer drives it: VREC clamped in each extraction (15-42 us),
* and then until one POL is high (a NOR of POLP, POLN on VDDL drives a second clamp); held in PD
Vgcl gcl_s 0 pulse({vdd*pdm} {vdd} 15u 10n 10n 27u 2m)
Rgcl gcl_s GCL 1k
XFCL VREC GCL 0 0 sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XFN1 FN1 POLP VDDL VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XFN2 PKR POLN FN1 VDDL sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XFN3 PKR POLP 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XFN4 PKR POLN 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XFCM VREC PKR 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.save v(VP) v(VN) v(VREC) v(VSTORE) v(VMON) v(POLP) v(POLN) vst#branch vchip#branch

.control
foreach vv 2.0 1.0 0.4
  if $vv > 1.5
    set tag = vm
  else
    if $vv > 0.7
      set tag = sece
    else
      set tag = low
    end
  end
  alterparam voc = $vv
  alterparam pdm = 0
  reset
  tran 0.2u 12.1m 0 0.5u
  let tend = vecmax(time)
  if tend lt 12.09m
    echo "run at voc = $vv stopped early: nothing measured"
  else
    let voc = $vv
    let vst = v(vstore)[0]
    let n = length(time)
    let w = (time ge 4m) * (time le 12m)
    * mean VCHIP current (uA)
    let ich = -1
    meas tran ich avg i(vchip) from=4m to=12m
    if ich ne -1
      let ichu = -ich*1e6
      echo "$tag[1]_ichip_ua = $&ichu"
    end
    * charge into the store per half cycle
    let qs = -1e9
    meas tran qs integ i(vst) from=4m to=12m
    if qs > -1e9
      let qh = qs/4
      let qhn = qh*1e9
      echo "$tag[1]_charge_nc = $&qhn"
      if voc*2 > vst
        let qpct = 100*qh/(18n*(2*voc - vst))
        echo "$tag[1]_charge_pct = $&qpct"
      end
    end
    * most negative beam terminal (mV)
    let vlo = (v(vp) + v(vn) - abs(v(vp) - v(vn)))/2
    let vneg = 1e3*vecmin(vlo*w + 10*(1 - w))
    echo "$tag[1]_vneg_mv = $&vneg"
    * peak |VP - VN| against 2 Voc
    let vpk = vecmax(abs(v(vp) - v(vn))*w)
    let pkpct = 100*vpk/(2*voc)
    echo "$tag[1]_peak_pct = $&pkpct"
    * VMON high: conduction windows; worst NVC drop and pass drop while conducting, outside
    * the extraction windows (14-45 us after each peak)
    let ph = time - 2m*floor(time/2m)
    let ext = (ph ge 14u) * (ph lt 45u)
    let on = (v(vmon) gt 0.6)*w*(1 - ext)
    let vmonmax = vecmax(v(vmon)*w)
    echo "$tag[1]_vmon_max_v = $&vmonmax"
    let non = vecmax(on)
    if non > 0.5
      let vhi = (v(vp) + v(vn) + abs(v(vp) - v(vn)))/2
      let dnvc = 1e3*vecmax((vhi - v(vrec))*on - 1*(1 - on))
      let dpass = 1e3*vecmax((v(vrec) - v(vstore))*on - 1*(1 - on))
      echo "$tag[1]_nvc_drop_mv = $&dnvc"
      echo "$tag[1]_pass_drop_mv = $&dpass"
      * VMON fall after each beam current zero (6, 8, 10, 12 ms), and thresholds seen
      let dvs = v(vrec) - v(vstore)
      let dmax = -1e9
      let dmin = 1e9
      let offmax = -1e9
      let offmin = 1e9
      let onmax = -1e9
      foreach tz 6 8 10 12
        let tk = $tz*1e-3
        let ta = tk - 1.5m
        let tb = tk + 0.016m
        let tf = -1
        meas tran tf when v(vmon)=0.6 fall=1 from=$&ta to=$&tb
        if tf > 0
          let dd = (tf - tk)*1e6
          let dmax = (dd gt dmax)*dd + (dd le dmax)*dmax
          let dmin = (dd lt dmin)*dd + (dd ge dmin)*dmin
          let voff = -1e9
          meas tran voff find dvs at=$&tf
          if voff > -1e9
            let voff = voff*1e3
            let offmax = (voff gt offmax)*voff + (voff le offmax)*offmax
            let offmin = (voff lt offmin)*voff + (voff ge offmin)*offmin
          end
        end
        * VREC - VSTORE when VMON rises (the turn-on threshold seen, with the comparator's delay)
        let ta = tk - 2m
        let tr = -1
        meas tran tr when v(vmon)=0.6 rise=1 from=$&ta to=$&tk
        if tr > 0
          let von = -1e9
          meas tran von find dvs at=$&tr
          if von > -1e9
            let von = von*1e3
            let onmax = (von gt onmax)*von + (von le onmax)*onmax
          end
        end
      end
      if dmax > -1e9
        echo "$tag[1]_vmon_delay_max_us = $&dmax"
        echo "$tag[1]_vmon_delay_min_us = $&dmin"
      end
      if offmax > -1e9
        echo "$tag[1]_off_drop_max_mv = $&offmax"
        echo "$tag[1]_off_drop_min_mv = $&offmin"
      end
      if onmax > -1e9
        echo "$tag[1]_on_drop_max_mv = $&onmax"
      end
      * VMON rises per half cycle (one expected)
      let zm = v(vmon) gt 0.6
      let em = (zm[1,n-1] - zm[0,n-2]) gt 0.5
      let tt = time[1,n-1]
      let wm = (tt ge 4m) * (tt le 12m)
      let nvm = mean(em*wm)*length(em)/4
      echo "$tag[1]_vmon_rises_per_half = $&nvm"
    end
    * latch sets (POLP or POLN rising) in each half cycle [tk + 16 us, tk + 2 ms + 16 us)
    let zp = v(polp) gt 0.6
    let zn = v(poln) gt 0.6
    let ep = ((zp[1,n-1] - zp[0,n-2]) gt 0.5) + ((zn[1,n-1] - zn[0,n-2]) gt 0.5)
    let tt = time[1,n-1]
    let lmin = 1e9
    let lmax = -1
    foreach tz 4 6 8 10
      let ta = $tz*1e-3 + 16u
      let tb = ta + 2m
      let wh = (tt ge ta) * (tt lt tb)
      let c = mean(ep*wh)*length(ep)
      let lmin = (c lt lmin)*c + (c ge lmin)*lmin
      let lmax = (c gt lmax)*c + (c le lmax)*lmax
    end
    echo "$tag[1]_latch_sets_min = $&lmin"
    echo "$tag[1]_latch_sets_max = $&lmax"
  end
end

* ---- PD-like: EN low, PARK high, settled ----
alterparam voc = 2.0
alterparam pdm = 1
reset
* leakage-only nodes: the tight abstol of the runs above makes Newton crawl here
option abstol=1e-12 chgtol=1e-14
tran 1u 2m 0 5u
let tend = vecmax(time)
let ipd = -1
if tend lt 1.99m
  echo "PD run stopped early: nothing measured"
  let ipd = -2
end
meas tran ipd avg i(vchip) from=1.5m to=2m
if ipd ne -1
  let ipdn = -ipd*1e9
  echo "pd_ichip_na = $&ipdn"
end
let ist = -1
meas tran ist avg i(vst) from=1.5m to=2m
if ist ne -1 and tend ge 1.99m
  let istn = ist*1e9
  echo "pd_istore_na = $&istn"
end
.endc

.end
