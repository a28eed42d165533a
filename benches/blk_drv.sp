blk_drv: level shifter into gate drivers into the power switches, and switch resistance
.include cells/lsup.spice
.include cells/drvn.spice
.include cells/drvp.spice
.include cells/pwr.spice
.option method=gear reltol=1e-4
VCH vch 0 {vdd}
VDL vdl0 0 {vddl}
RDL vdl0 vddl 10
* logic input from a stdcell-like source: 1 kohm, 2 ns edges
VIN in0 0 pulse(0 {vddl} 100n 2n 2n 400n 1u)
RIN in0 in 1k
CIN in 0 5f
XLS in vddl vch 0 lso lsob 0 0 vch vch lsup
* fast and slow drivers into their switch gates (the pwr cell gives the gate load)
XDF lso vch 0 g2 drvn
XDS lso vch 0 g3s drvn ln1=20u lp1=20u
XDP lso vch 0 gr drvp
XPW vp vn lxa lxb vst vch 0 0 vch 0 vch 0 g3s gr br pwr
CBR br 0 0.15p   $ SWR's well load, as CWBR in vmsece_pwr
CG2 g2 0 2p
* switch resistance probes: small currents forced through each switch
VST vst 0 2.5
IPR1 0 lxb 1m
RVP vp 0 1e9
RVN vn 0 1e9
ILX 0 lxa 1m
.tran 0.1n 2u
.control
run
let hl = v(vddl)[0]/2
let hh = v(vch)[0]/2
meas tran lr trig v(in) val=$&hl rise=1 targ v(lso) val=$&hh rise=1
meas tran lf trig v(in) val=$&hl fall=1 targ v(lso) val=$&hh fall=1
meas tran dfr trig v(lso) val=$&hh rise=1 targ v(g2) val=$&hh rise=1
meas tran dff trig v(lso) val=$&hh fall=1 targ v(g2) val=$&hh fall=1
meas tran dsr trig v(lso) val=$&hh rise=1 targ v(g3s) val=$&hh rise=1
meas tran dsf trig v(lso) val=$&hh fall=1 targ v(g3s) val=$&hh fall=1
meas tran dpr trig v(lso) val=$&hh rise=1 targ v(gr) val=$&hh fall=1
meas tran dpf trig v(lso) val=$&hh fall=1 targ v(gr) val=$&hh rise=1
meas tran vlxb find v(lxb) at=400n
meas tran vlxa find v(lxa) at=400n
let a = lr*1e9
echo "lsup_rise_ns = $&a"
let a = lf*1e9
echo "lsup_fall_ns = $&a"
let a = dfr*1e9
echo "drvn_on_ns = $&a"
let a = dff*1e9
echo "drvn_off_ns = $&a"
let a = dsr*1e9
echo "drvn_slow_on_ns = $&a"
let a = dsf*1e9
echo "drvn_slow_off_ns = $&a"
let a = dpr*1e9
echo "drvp_on_ns = $&a"
let a = dpf*1e9
echo "drvp_off_ns = $&a"
let a = (vlxb-2.5)/1e-3
echo "swr_ohm = $&a"
let a = vlxa/1e-3
echo "sw3_ohm = $&a"
.endc
.end
