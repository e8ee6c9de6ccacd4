static output common mode at every code, operating points only
* the static sweep that the startup bench ran after its transient, as a deck of its own outside CI
* (no row judges it; make crossings and signoff sim run it); the supply and reference ramps of the
* fixture are not used, only their dc values
.include cells/sabrel.sp
.include cells/tune_master.sp
* dc values for the operating points after the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd iref dc 10u pwl(0 0 10u 10u)

* range low, code 32 from vsel, pins following the supply through 1k; range and code altered for
* the operating points
.func bit(x, w) {floor(floor(x + 0.5)/w) - 2*floor(floor(x + 0.5)/(2*w))}
vsel csel 0 32
erange rangedrv 0 vdd 0 0
rrange rangedrv range 1k
bcode5 codedrv5 0 v = v(vdd)*bit(v(csel), 32)
rcode5 codedrv5 code5 1k
bcode4 codedrv4 0 v = v(vdd)*bit(v(csel), 16)
rcode4 codedrv4 code4 1k
bcode3 codedrv3 0 v = v(vdd)*bit(v(csel), 8)
rcode3 codedrv3 code3 1k
bcode2 codedrv2 0 v = v(vdd)*bit(v(csel), 4)
rcode2 codedrv2 code2 1k
bcode1 codedrv1 0 v = v(vdd)*bit(v(csel), 2)
rcode1 codedrv1 code1 1k
bcode0 codedrv0 0 v = v(vdd)*bit(v(csel), 1)
rcode0 codedrv0 code0 1k

* driving stage at vcm
ecm cmdrv 0 vcm 0 1
rsp cmdrv vinp 1k
rsn cmdrv vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p
* manual mode: the logic passes the code pins and holds the master off
vmaster master_en 0 0
vbeta beta_sel 0 0
cosc osc 0 5f
xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 master_en beta_sel osc iref vdd 0 sabrel_analog

.control
set num_threads=1
* static common mode at the operating point: every code in the low range, codes 0 and 63 in the
* high range (range only switches capacitors); no transient fallback, so an operating point that
* does not converge is an error
optran 1 1 1 0 10u 0
* running extremes live in the const plot, which destroy all keeps
setplot const
let static_max = -1
let static_code = -1
let static_range = -1
let low_max = -1
let high_max = -1
let points = 0
foreach rng 0 1
  if $rng = 0
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
  else
    set codes = ( 0 63 )
  end
  alter erange gain = $rng
  foreach code $codes
    alter vsel dc = $code
    op
    let cma = abs((v(xdut.ap)+v(xdut.an))/2 - v(vcm))*1000
    let cmb = abs((v(voutp)+v(voutn))/2 - v(vcm))*1000
    let cmx = (cma + cmb + abs(cma - cmb))/2
    set pop = $curplot
    setplot const
    let cur = {$pop}.cmx
    if cur gt static_max
      let static_max = cur
      let static_code = $code
      let static_range = $rng
    end
    if $rng = 0
      let low_max = (low_max + cur + abs(low_max - cur))/2
    else
      let high_max = (high_max + cur + abs(high_max - cur))/2
    end
    let points = points + 1
    destroy all
  end
end
echo "cm_static_low_max_mv = $&low_max"
echo "cm_static_high_max_mv = $&high_max"
if points ne 66
  echo "static common mode: $&points operating points, expected 66, so no cm_static_max_mv is printed"
else
  echo "cm_static_max_mv = $&static_max"
  echo "cm_static_code = $&static_code"
  echo "cm_static_range = $&static_range"
end
.endc
.end
