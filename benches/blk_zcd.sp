blk_zcd: zero-crossing detector through two extractions
* core_zcd alone (it makes its own ZEN-gated bias), VCHIP through its own ammeter.
* LXA (PWL through 10 ohm, as SW3's ~20 ohm would hold it): parked at 0, steps to the 2.0 V
* peak with ZEN, falls as a quarter cosine (L = 2.2 mH, Cp = 18 nF: w0 = 158.9 krad/s) from
* 10 us after ZEN, crosses 0 (EXT1 end), goes on down for 250 ns (the loop's reaction), then
* EXT2: -I R_SW3 = -114 mV (5.7 mA in 20 ohm) rising linearly to 0 at the slope R_SW3 VSTORE / L:
*   extraction A: 16.4 mV/us (VSTORE 1.8 V), LXA zero in EXT1 at 29.8848 us, in EXT2 at 37.1213 us
*   extraction B: 27.3 mV/us (VSTORE 3.0 V), zeros at 79.8848 us and 84.3358 us
* ZEN (10 ns edges through 1 kohm) high 10-38 us and 60-85.3 us. ZC loaded with a stdcell input
* and 20 fF. Prints zc_fall_ns and zc_fall2_ns (EXT1 of A and B, ZC falling minus LXA zero), zc_rise18_ns and
* zc_rise30_ns (EXT2, ZC rising minus LXA zero; by design about -20 ns averaged over the two
* slopes, so that the ~20 ns from ZC to the rectifier's gate ends the flyback at the zero), izcd_ua (ZEN high),
* izcd_off_na (ZEN low, settled), zc_zenlow (1 if ZC went high while ZEN was low),
* zc_ready_ns (ZEN rising to ZC high, LXA at the peak).
.include cells/core.spice
.option method=gear reltol=1e-4

VDD vddsrc 0 {vdd}
RVDD vddsrc vchip 10
VDDL vddlsrc 0 {vddl}
RVDDL vddlsrc vddl 10

VZEN zensrc 0 PWL(0 0 10u 0 10.01u {vdd} 38u {vdd} 38.01u 0 60u 0 60.01u {vdd} 85.3u {vdd} 85.31u 0)
RZEN zensrc zen 1k

VLX lxsrc 0 PWL(
+ 0.0000u 0.000m 9.9900u 0.000m 10.0000u 2000.000m 20.0000u 2000.000m 20.4942u 1993.835m
+ 20.9885u 1975.377m 21.4827u 1944.740m 21.9770u 1902.113m 22.4712u 1847.759m 22.9654u 1782.013m
+ 23.4597u 1705.280m 23.9539u 1618.034m 24.4482u 1520.812m 24.9424u 1414.214m 25.4366u 1298.896m
+ 25.9309u 1175.571m 26.4251u 1044.997m 26.9194u 907.981m 27.4136u 765.367m 27.9078u 618.034m
+ 28.4021u 466.891m 28.8963u 312.869m 29.3906u 156.918m 29.5848u 95.310m 29.7848u 31.781m
+ 29.8848u 0.000m 29.9848u -31.781m 30.0848u -63.553m 30.1348u -79.434m 30.1448u -114.416m
+ 37.1213u 0.000m 37.4213u 4.920m 37.5213u 0.000m 59.9900u 0.000m 60.0000u 2000.000m
+ 70.0000u 2000.000m 70.4942u 1993.835m 70.9885u 1975.377m 71.4827u 1944.740m 71.9770u 1902.113m
+ 72.4712u 1847.759m 72.9654u 1782.013m 73.4597u 1705.280m 73.9539u 1618.034m 74.4482u 1520.812m
+ 74.9424u 1414.214m 75.4366u 1298.896m 75.9309u 1175.571m 76.4251u 1044.997m 76.9194u 907.981m
+ 77.4136u 765.367m 77.9078u 618.034m 78.4021u 466.891m 78.8963u 312.869m 79.3906u 156.918m
+ 79.5848u 95.310m 79.7848u 31.781m 79.8848u 0.000m 79.9848u -31.781m 80.0848u -63.553m
+ 80.1348u -79.434m 80.1448u -114.416m 84.3358u 0.000m 84.6358u 8.190m 84.7358u 0.000m
+ 120.0000u 0.000m
+ )
RLX lxsrc lxa 10
* estimated wire load on LXA inside the core
CWLX lxa 0 30f

VIZ vchip vchipz 0
XZ lxa vddl vchipz 0 zen zc core_zcd
XG gz zc vddl 0 sg13g2_inv_1
CWZ zc 0 20f

.save v(vddl) v(zc) v(zen) v(lxsrc) i(viz) v(xz.a) v(xz.b)

.control
set wr_singlescale
tran 2n 110u 0 5n
let vh = mean(v(vddl))/2
* zeros of LXA are those of the source (its 10 ohm carries only the comparator's few uA)
let tz1a = 29.8848u
let tz2a = 37.1213u
let tz1b = 79.8848u
let tz2b = 84.3358u
let tfa = -1
let tra = -1
let tfb = -1
let trb = -1
meas tran tfa when v(zc)=$&vh fall=1 from=25u to=36u
meas tran tra when v(zc)=$&vh rise=1 from=31u to=38u
meas tran tfb when v(zc)=$&vh fall=1 from=75u to=83u
meas tran trb when v(zc)=$&vh rise=1 from=81u to=85.3u
if tfa > 0
  let zc_fall_ns = (tfa - tz1a)*1e9
  echo "zc_fall_ns = $&zc_fall_ns"
end
if tfb > 0
  let zc_fall2_ns = (tfb - tz1b)*1e9
  echo "zc_fall2_ns = $&zc_fall2_ns"
end
if tra > 0
  let zc_rise18_ns = (tra - tz2a)*1e9
  echo "zc_rise18_ns = $&zc_rise18_ns"
end
if trb > 0
  let zc_rise30_ns = (trb - tz2b)*1e9
  echo "zc_rise30_ns = $&zc_rise30_ns"
end
* ready: ZC high after ZEN rises (10 us) with LXA at the peak
let tzr = -1
meas tran tzr when v(zc)=$&vh rise=1 from=10u to=20u
if tzr > 10u
  let zc_ready_ns = (tzr - 10u)*1e9
  echo "zc_ready_ns = $&zc_ready_ns"
end
* ZC seen high in EXT1 before the fall (the sequencer needs it)
let zhi = -1
meas tran zhi min v(zc) from=15u to=29u
if zhi > -1
  let zc_high_ext1 = zhi gt vh
  echo "zc_high_ext1 = $&zc_high_ext1"
end
* currents
let ion = 1
let ioff = 1
meas tran ion avg i(viz) from=12u to=36u
meas tran ioff avg i(viz) from=45u to=59u
if ion < 1
  let izcd_ua = abs(ion)*1e6
  echo "izcd_ua = $&izcd_ua"
end
if ioff < 1
  let izcd_off_na = abs(ioff)*1e9
  echo "izcd_off_na = $&izcd_off_na"
end
* ZC with ZEN low
let zl1 = 10
let zl2 = 10
let zl3 = 10
meas tran zl1 max v(zc) from=0.1u to=9.9u
meas tran zl2 max v(zc) from=38.5u to=59.9u
meas tran zl3 max v(zc) from=85.8u to=110u
if zl1 < 5
  if zl2 < 5
    if zl3 < 5
      let zc_zenlow = (zl1 gt vh) + (zl2 gt vh) + (zl3 gt vh)
      echo "zc_zenlow = $&zc_zenlow"
    end
  end
end
.endc
.end
