refloop: stability of the reference's positive-feedback loop, broken at the gate of M2
* Instance C is a closed replica that sets the operating point; D's M2 gate is driven from
* C's NG plus a 4 mV step at 300 us (a bench source); loop_gain = the step returned at D's NG
* over the step injected.
.include cells/core.spice
.include cells/ref.spice
.option method=gear reltol=1e-4

* supplies through 10 ohm
VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10
VPDH pdhsrc 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)
RPDH pdhsrc pdh 1k

* --- instances C, D: loop broken at a gate ---
XRC vchip 0 pdh irefc ngc ngc ref_loop
XLC irefc irefc vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRD vchip 0 pdh irefd ngd ngb ref_loop
XLD irefd irefd vchip vchip sg13_hv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VSTEP ngb ngc PWL(0 0 300u 0 300.01u 4m)

.save v(ngc) v(ngd) v(ngb)

.control
tran 50n 400u uic
* C, D: loop gain
let vb0 = -1
let vb1 = -1
let vd0 = -1
let vd1 = -1
meas tran vb0 avg v(ngb) from=290u to=299u
meas tran vb1 avg v(ngb) from=390u to=399u
meas tran vd0 avg v(ngd) from=290u to=299u
meas tran vd1 avg v(ngd) from=390u to=399u
if vb0 > 0
  if vd0 > 0
    let loop_gain = (vd1 - vd0)/(vb1 - vb0)
    echo "loop_gain = $&loop_gain"
    let ng_op_mv = vb0*1e3
    echo "ng_op_mv = $&ng_op_mv"
  end
end
rusage time
.endc
.end
