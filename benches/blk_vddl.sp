blk_vddl: VDDL lockout and its shifters, dead start, slow ramps, dropout and current
.include cells/uvlo.spice
.include cells/lsup.spice
.include cells/drvn.spice
.include cells/drvp.spice
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SUPPLIES
* VH stands for VHI held up by a charged store: it is up before VCHIP, at 3.3 V (the highest
* VHI, against which the lock must hold the latch). VDDL: held at 0 through the dead start,
* 0.1 V/ms up and down through 0.5-1.0 V, then a return and a dropout with 10 us edges.
VCH vch_s 0 PWL(0 0 10u {vdd})
RCH vch_s vch 10
CCH vch 0 100n
VHH vh_s 0 PWL(0 0 5u 3.3)
RHH vh_s vh 10
CHH vh 0 1n
VDL vdl_s 0 PWL(0 0 0.3m 0 0.4m 0.5 5.4m 1.0 5.5m {vddl} 5.9m {vddl} 6m 1.0 11m 0.5 11.1m 0
+ 11.4m 0 11.41m {vddl} 11.8m {vddl} 11.81m 0)
RDL vdl_s vddl 10
CDL vddl 0 100n
VMV m_vddl 0 {vddl}

* LOCKOUT
* A zero-volt probe gives the cell's own supply current.
VUV vch vch_uv 0
XUV vddl vch_uv 0 lock lockb uvlo
CWLK lock 0 60f
CWLB lockb 0 60f

* SHIFTERS
* A parks low on VH with its input high (as SWR's during a logic glitch), B parks high on
* VCHIP with its input low (as SW2's); both inputs come from a buf_1 on VDDL. C has no lock
* (held low for the first 0.3 ms by a bench pulse) and shows where an lsup starts to follow
* its input.
XBA ina vddl vddl 0 sg13g2_buf_1
XBB inb 0 vddl 0 sg13g2_buf_1
XBC inc vddl vddl 0 sg13g2_buf_1
XLA ina vddl vh 0 outa outab lock 0 lockb vh lsup
XLB inb vddl vch 0 outb outbb 0 lock vch lockb lsup
VSC sc_s 0 PWL(0 0 10u 0 10.1u {vdd} 0.3m {vdd} 0.3001m 0)
RSC sc_s sc 10k
XLC inc vddl vch 0 outc outcb sc 0 vch vch lsup
* next stages: A into SWR's driver and gate, B into SW2's, C into a wire
XDA outa vh 0 gra drvp ln1=20u
CGA gra 0 4p
XDB outb vch 0 g2b drvn ln1=20u
CGB g2b 0 2p
CWC outc 0 20f
* the other ten shifters' lock gates (two 1/0.45 um NMOS and one 0.5/1 um PMOS gate each)
CLK10 lock 0 30f
CLB10 lockb 0 25f

.tran 5u 12m
.control
save time v(m_vddl) v(vch) v(vh) v(vddl) v(lock) v(outa) v(outb) v(outc) v(ina) i(vuv)
run
let vc = v(vch)[length(v(vch))-1]
let hc = vc/2
let hl = v(m_vddl)[0]/2

* thresholds on the slow ramps, and where an unlocked shifter follows its input
meas tran t_rel when v(lock)=$&hc fall=1
meas tran vth_rise find v(vddl) at=$&t_rel
meas tran t_lock when v(lock)=$&hc rise=1 from=5.9m
meas tran vth_fall find v(vddl) at=$&t_lock
meas tran t_flip when v(outc)=$&hc rise=1 from=0.3m
meas tran vflip find v(vddl) at=$&t_flip

* A low and B high from the dead start to the release and after the lock on the slow
* fall (deviation from the parked level as a share of the rail; A from 3 us, while VCHIP is
* still below 1 V), both following their inputs while free, and LOCK against VCHIP once
* VCHIP has passed 1.5 V
let hi = 0.9*vc
meas tran t_rel0 when v(lock)=$&hi fall=1
let t_rel0 = t_rel0 - 2u
meas tran a_held max v(outa) from=3u to=$&t_rel0
meas tran b_held min v(outb) from=20u to=$&t_rel0
let t_end = t_lock + 0.3m
meas tran a_fall max v(outa) from=$&t_end to=11.1m
meas tran b_fall min v(outb) from=$&t_end to=11.1m
meas tran t_up when v(vch)=1.5 rise=1
let lock_share = v(lock)/max(v(vch), 0.1)
meas tran lock_pu min lock_share from=$&t_up to=0.3m
meas tran a_on find v(outa) at=5.8m
meas tran b_on find v(outb) at=5.8m

* dropout and return
meas tran t_drop when v(vddl)=$&hl fall=1 from=11.7m
meas tran t_dlock when v(lock)=$&hc rise=1 from=11.7m
meas tran t_back when v(vddl)=$&hl rise=1 from=11.3m
meas tran t_dfree when v(lock)=$&hc fall=1 from=11.3m

* the cell's supply current with VDDL up and with VDDL absent (settled)
meas tran iq_on avg i(vuv) from=5.7m to=5.9m
meas tran iq_off avg i(vuv) from=11.25m to=11.4m

let a = vth_rise
echo "vth_rise_v = $&a"
let a = vth_fall
echo "vth_fall_v = $&a"
let a = (vth_rise - vth_fall)*1e3
echo "hysteresis_mv = $&a"
let a = vflip
echo "lsup_follow_v = $&a"
let a = vth_fall - vflip
echo "fall_margin_v = $&a"
let a = (t_dlock - t_drop)*1e6
echo "dropout_lock_us = $&a"
let a = (t_dfree - t_back)*1e6
echo "return_release_us = $&a"
let a = lock_pu
echo "deadstart_lock_share = $&a"
let a = a_held/3.3
echo "a_locked = $&a"
let a = 1 - b_held/vc
echo "b_locked = $&a"
let a = a_fall/3.3
echo "a_relocked = $&a"
let a = 1 - b_fall/vc
echo "b_relocked = $&a"
let a = 1 - a_on/3.3
echo "a_free = $&a"
let a = b_on/vc
echo "b_free = $&a"
let a = iq_on*1e9
echo "iq_on_na = $&a"
let a = iq_off*1e9
echo "iq_off_na = $&a"
rusage all
.endc
.end
