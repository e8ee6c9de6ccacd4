sabrel common-mode feedback loop phase margin, Middlebrook double injection at node a and node b
* Each node's CM loop is broken between the node (x side: ap/an, or voutp/voutn with the output
* load) and the CMFB sense inputs of the cores that drive it (y side: sap/san, all three of
* xg1..xg3 at once, or sbp/sbn of xg4). One common-mode probe per node: on each side a voltage
* source v_y = v_x + V1 and a current source pushing I1 into y.
*   run 1: V1 = 1, I1 = 0:  Tv = -v_x/v_y            (common-mode averages of the two sides)
*   run 2: V1 = 0, I1 = 1:  Ti = -i_x/i_y, i_x = -(i(vp)+i(vn)) flows from x to y, i_y = i_x + 2
*   T = (Tv*Ti - 1)/(Tv + Ti + 2), the return ratio a*Zi/(Zi+Zo), exact for finite Zi and Zo.
* The margin is 180 + phase(T) in degrees, the phase unwrapped from 1 kHz (where it must be near 0),
* at |T| = 1, the least over all crossings; the other node's probes stay at zero.
* Cases: node a and b, low (range = 0) and high (range = vdd) range, codes 0, 32 and 63.
* Prints, per case <n>_<range>_c<code>: pm_<case> (deg), fu_<case>_mhz (unity-gain frequency),
* gain_<case>_db (|T| at 1 kHz); then pm_deg (least margin), fu_min_mhz, gain_min_db and
* cm_error_max_mv (largest |node CM - vcm| at the operating point, a check that the loop holds).
* A case whose |T| never crosses 1, or whose phase at 1 kHz is not near 0, voids the run: pm_deg
* is then not printed at all, so the row cannot read a margin from the cases that remained.
.include cells/sabrel.sp
.include cells/tune_master.sp

vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls, altered by the control section
vrange range 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* driving stage at the filter's own common mode, 1 kohm each side; output load
ecm cmdrv 0 vcm 0 1
rsp cmdrv vinp 1k
rsn cmdrv vinn 1k
clp voutp 0 0.2p
cln voutn 0 0.2p

* probes at node a (x = ap/an, y = sap/san) and node b (x = voutp/voutn, y = sbp/sbn)
vpa sap ap dc 0 ac 0
vna san an dc 0 ac 0
ipa 0 sap dc 0 ac 0
ina 0 san dc 0 ac 0
vpb sbp voutp dc 0 ac 0
vnb sbn voutn dc 0 ac 0
ipb 0 sbp dc 0 ac 0
inb 0 sbn dc 0 ac 0

* manual mode: the logic passes the code pins and holds the master off
vmaster master_en 0 0
vbeta beta_sel 0 0
cosc osc 0 5f
xdut vinp vinn voutp voutn ap an sap san sbp sbn vcm range code5 code4 code3 code2 code1 code0 master_en beta_sel osc iref vdd 0 sabrel_open

.control
set num_threads=1
let vddv = @vdd[dc]
* running extremes live in the const plot, which destroy all keeps
let pm_deg = 1000
let fu_min = 1e6
let t0_min = 1000
let cm_max = 0
let voided = 0

foreach rng 0 1
  if $rng = 0
    set rname = low
  else
    set rname = high
  end
  let vr = $rng*vddv
  alter vrange dc = $&vr
  foreach code 0 32 63
    * code bits onto the bench's own sources
    let cv = $code
    foreach bit 0 1 2 3 4 5
      let bv = (floor(cv/2^$bit) - 2*floor(cv/2^($bit+1)))*vddv
      alter vcode$bit dc = $&bv
    end

    * operating point: both nodes' common mode against the filter's vcm
    op
    let cma = abs((v(ap)+v(an))/2 - v(vcm))*1000
    let cmb = abs((v(voutp)+v(voutn))/2 - v(vcm))*1000
    let cmx = (cma + cmb + abs(cma - cmb))/2
    set pop = $curplot
    setplot const
    let cm_max = (cm_max + {$pop}.cmx + abs(cm_max - {$pop}.cmx))/2
    destroy all

    foreach nd 0 1
      if $nd = 0
        set nname = a
        set xp = ap
        set xn = an
        set yp = sap
        set yn = san
        set vp = vpa
        set vn = vna
        set ip = ipa
        set in = ina
      else
        set nname = b
        set xp = voutp
        set xn = voutn
        set yp = sbp
        set yn = sbn
        set vp = vpb
        set vn = vnb
        set ip = ipb
        set in = inb
      end
      set case = {$nname}_{$rname}_c{$code}

      * run 1: voltage injection
      alter $vp acmag = 1
      alter $vn acmag = 1
      alter $ip acmag = 0
      alter $in acmag = 0
      ac dec 40 1k 1g
      let tv = -(v($xp)+v($xn))/(v($yp)+v($yn))
      set p1 = $curplot

      * run 2: current injection, 1 into each sense side
      alter $vp acmag = 0
      alter $vn acmag = 0
      alter $ip acmag = 1
      alter $in acmag = 1
      ac dec 40 1k 1g
      let ix = -(i($vp)+i($vn))
      let ti = -ix/(ix+2)
      let tv1 = {$p1}.tv
      let tl = (tv1*ti - 1)/(tv1 + ti + 2)
      let tdb = db(tl)
      let tph = 180/pi*cph(tl)

      * probes back to zero for the next case
      alter $ip acmag = 0
      alter $in acmag = 0

      * crossings of |T| = 1, linear in dB and phase against log frequency;
      * the margin is the least over all crossings
      let fr = real(frequency)
      let above = tdb gt 0
      let npt = length(above)
      let ncross = 0
      let pm = 1000
      let fu = 0
      let i = 0
      while i lt npt - 1
        let j = i + 1
        if above[$&i] ne above[$&j]
          let w = tdb[$&i]/(tdb[$&i] - tdb[$&j])
          let fk = fr[$&i]*(fr[$&j]/fr[$&i])^w
          let pmk = 180 + tph[$&i] + w*(tph[$&j] - tph[$&i])
          if pmk lt pm
            let pm = pmk
            let fu = fk
          end
          let ncross = ncross + 1
        end
        let i = i + 1
      end
      let bad = 0
      if ncross = 0
        echo "$case: |T| does not cross 1 between 1 kHz and 1 GHz"
        let bad = 1
      end
      * sign check: a negative-feedback return ratio starts near 0 degrees
      let ph0 = tph[0]
      if abs(ph0) gt 45
        echo "$case: loop phase $&ph0 deg at 1 kHz, not a negative-feedback return ratio"
        let bad = 1
      end
      let fumhz = fu/1e6
      let t0 = tdb[0]
      echo "pm_$case = $&pm"
      echo "fu_{$case}_mhz = $&fumhz"
      echo "gain_{$case}_db = $&t0"
      set p2 = $curplot
      setplot const
      let pm_deg = (pm_deg + {$p2}.pm - abs(pm_deg - {$p2}.pm))/2
      let fu_min = (fu_min + {$p2}.fumhz - abs(fu_min - {$p2}.fumhz))/2
      let t0_min = (t0_min + {$p2}.t0 - abs(t0_min - {$p2}.t0))/2
      let voided = voided + {$p2}.bad
      destroy all
    end
  end
end

if voided gt 0
  echo "cmfb: $&voided cases voided, so no pm_deg is printed"
else
  echo "pm_deg = $&pm_deg"
end
echo "fu_min_mhz = $&fu_min"
echo "gain_min_db = $&t0_min"
echo "cm_error_max_mv = $&cm_max"
.endc
.end
