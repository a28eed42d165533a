.control
save time v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
* TRANSIENT, EASED INSIDE EACH EXTRACTION
* While ZEN is high the run takes chgtol 1e-15 (fixture 1e-16) and XSPICE's truncation factor 2
* (XSPICE forces 1). Those windows hold over a third of the points (sece at tt in CI's run of
* 4ae1902: 10.5 k of 28.2 k). Elsewhere the eased settings stop the run ("timestep too small")
* at slow nodes (docs/failures.md, run cost, attempt 7), so it keeps the fixture's. A stage
* resumes only if its stop condition holds at the last point, because a resume after the end
* restarts the analysis from t = 0.
stop when v(xdut.zen) > 0.6
run
let go = 1
while go gt 0
  let go = 0
  let nt = length(time)
  let zl = v(xdut.zen)[nt-1]
  if zl gt 0.6
    delete all
    option chgtol=1e-15
    set xtrtol=2
    stop when v(xdut.zen) < 0.6
    resume
    let nt = length(time)
    let zl = v(xdut.zen)[nt-1]
    if zl lt 0.6
      delete all
      option chgtol=1e-16
      unset xtrtol
      stop when v(xdut.zen) > 0.6
      resume
      let go = 1
    end
  end
end
* TABLE FOR measure/post.py
set wr_singlescale
set wr_vecnames
wrdata harvest.txt v(vstore) v(vchip) v(vddl) v(vp) v(vn) v(lxa) v(lxb) i(vli) i(vchip) i(vddls) v(xdut.xana.vhi) v(xdut.zen) v(fault) v(armed) v(xdut.xana.gr) v(xdut.zc) v(xdut.peak) v(xdut.vmon) v(m_voc) v(m_vstore) v(m_vdd) v(m_vddl) v(m_tbeam) v(m_tpd) i(vstp) v(pd) v(xdut.polp) v(xdut.poln) v(xdut.nrst) v(xdut.pkrst)
rusage time
.endc
