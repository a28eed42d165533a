pkd: peak detector on the drawn core, VREC half cycles with peaks from 0.1 to 3.0 V, then a tracker step
.include cells/core.spice
.include cells/ref.spice
* trtol=1: the default let the comparator's output flips stop with "timestep too small"
.option method=gear reltol=1e-4 trtol=1

* SUPPLIES AND CONTROLS
VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
CVDD vchip 0 100n
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10
RPDH pdh 0 1k
VCMP cmpsrc 0 {vdd}
RCMP cmpsrc cmpen 1k
RZEN zen 0 1k
* PKRST: high until 0.2 ms, then high for the last 0.4 ms of every 3 ms window (10 ns edges)
VPK pksrc 0 PULSE({vdd} 0 0.2m 10n 10n 2.6m 3m)
RPK pksrc pkrst 10k
CPK pkrst 0 30f

* VREC: window k (k = 0..9, from 0.2 ms + 3 ms k) is a beam half cycle Vk/2 (1 - cos wt) with
* its peak 2 ms into the window; window 10 rises to 1.5 V in 1 ms, holds 0.5 ms, then steps
* up by 40 mV in 1 us (the tracker's step response), read 0.1 ms later. 1 kohm source, 2 pF of NVC and wire.
.param w=1570.796
BVR vrsrc 0 V = time < 0.2m ? 0 :
+ floor((time - 0.2m)/3m) > 9.5 ? (
+   (time - 30.2m) < 1m ? 0.75*(1 - cos(3141.593*(time - 30.2m))) :
+   (time - 30.2m) < 1.5m ? 1.5 :
+   (time - 30.2m) < 1.501m ? 1.5 + 40*(time - 31.7m) : 1.54 ) :
+ (time - 0.2m - 3m*floor((time - 0.2m)/3m)) > 2.6m ? 0 :
+ 0.5*(1 - cos(w*(time - 0.2m - 3m*floor((time - 0.2m)/3m)))) * (
+   floor((time - 0.2m)/3m) < 0.5 ? 0.1 : floor((time - 0.2m)/3m) < 1.5 ? 0.2 :
+   floor((time - 0.2m)/3m) < 2.5 ? 0.4 : floor((time - 0.2m)/3m) < 3.5 ? 0.7 :
+   floor((time - 0.2m)/3m) < 4.5 ? 1.0 : floor((time - 0.2m)/3m) < 5.5 ? 1.5 :
+   floor((time - 0.2m)/3m) < 6.5 ? 2.0 : floor((time - 0.2m)/3m) < 7.5 ? 2.4 :
+   floor((time - 0.2m)/3m) < 8.5 ? 2.7 : 3.0 )
RVR vrsrc vrec 1k
CVR vrec 0 2p

* THE CORE, ITS REFERENCE, THE NVC AND VMDIODE BIAS DIODES
XR vchip 0 pdh iref ref
XC vrec lxa vddl vchip 0 iref pkrst zen cmpen peak zc biasok ibn ibv core
XLN ibn ibn vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLV ibv ibv 0 0 sg13_hv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
RLX lxa 0 20

* LOADS: a stdcell input and 20 fF on each output
XGP gp peak vddl 0 sg13g2_inv_1
XGZ gz zc vddl 0 sg13g2_inv_1
XGB gb biasok vddl 0 sg13g2_inv_1
CWP peak 0 20f
CWZ zc 0 20f
CWB biasok 0 20f

.save v(vrec) v(peak) v(vddl) i(vdd) v(xc.xp.vt) v(xc.xp.va)

.control
tran 1u 32.8m 0 5u
rusage time
let vh = mean(v(vddl))/2

* PEAK BELOW EACH PEAK
let lagmax = -1
let early = 0
let missed = 0
let k = 0
while k < 10
  let ta = 0.2m + 3m*k
  let tp = ta + 2m
  let tb = ta + 2.6m
  let vm = -1
  meas tran vm max v(vrec) from=$&ta to=$&tb
  let tf = -1
  meas tran tf when v(peak)=$&vh rise=1 from=$&ta to=$&tb
  if tf < 0
    let missed = missed + 1
  else
    if tf < tp
      let early = early + 1
    end
    let vr = -1
    meas tran vr find v(vrec) at=$&tf
    let lag = (vm - vr)*1e3
    echo "window $&k peak $&vm lag_mv $&lag"
    if lag > lagmax
      let lagmax = lag
    end
  end
  let k = k + 1
end
if missed = 0
  echo "lag_max_mv = $&lagmax"
end
echo "early_fires = $&early"

echo "missed_peaks = $&missed"

* SUPPLY CURRENT
* core (pkd running, zcd parked), reference and the bias diodes, over window 6 (2.0 V peak)
let ich = 1
let ivdd = -i(vdd)
meas tran ich avg ivdd from=18.2m to=20.8m
if ich ne 1
  let ichip_na = ich*1e9
  echo "ichip_na = $&ichip_na"
end

* TRACKER STEP: VT - VA held after the 40 mV step, and any PEAK on the flat top
let vt1 = -1
let va1 = -1
meas tran vt1 find v(xc.xp.vt) at=31.8m
meas tran va1 find v(xc.xp.va) at=31.8m
if vt1 > 0
  let step_over_mv = (vt1 - va1)*1e3
  echo "step_overshoot_mv = $&step_over_mv"
end
let pkstep = 10
meas tran pkstep max v(peak) from=30.3m to=32.75m
if pkstep < 5
  let step_fires = pkstep gt vh
  echo "step_fires = $&step_fires"
end
.endc
.end
