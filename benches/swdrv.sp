swdrv testbench: non-overlap, reference select delay, test step retiming, logic and supply current
.include ../ip/swdrv.spice

.csparam vdd={vdd}

* supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* clocks, 1 ns edges through 50 ohm
vphi1 phi1s 0 pulse(0 {vdd} 0 1n 1n 89n 200n)
vphi1d phi1ds 0 pulse(0 {vdd} 0 1n 1n 93n 200n)
vphi2 phi2s 0 pulse(0 {vdd} 100n 1n 1n 89n 200n)
vphi2d phi2ds 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
vcarrier carriers 0 pulse(0 {vdd} 100n 1n 1n 44n 200n)
rphi1 phi1s phi1 50
rphi1d phi1ds phi1d 50
rphi2 phi2s phi2 50
rphi2d phi2ds phi2d 50
rcarrier carriers carrier 50

* decision 1, 0, 1, 1, 0 settling 2 ns after phi1 falls, from a weak latch output
vy ys 0 pwl(0 0 92n 0 93n {vdd} 292n {vdd} 293n 0 492n 0 493n {vdd} 892n {vdd} 893n 0)
ry ys y 2k
* test step arriving in the middle of phi2, high from 150 ns to 550 ns
vtsin tsins 0 pwl(0 0 150n 0 151n {vdd} 550n {vdd} 551n 0)
rtsin tsins tsin 1k

xsw phi1 phi1d phi2 phi2d carrier y tsin p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb dach dacd bs dvdd vss swdrv

* loads: NMOS gates 2u/0.5u about 6 fF, PMOS gates 4u/0.5u about 12 fF
cp1 p1 0 96f
cp1b p1b 0 204f
cp2 p2 0 84f
cp2b p2b 0 168f
cp1d p1d 0 36f
cp1db p1db 0 72f
crp rp 0 24f
crpb rpb 0 48f
crn rn 0 24f
crnb rnb 0 48f
ctp tp 0 12f
ctpb tpb 0 24f
ctn tn 0 12f
ctnb tnb 0 24f
cdach dach 0 90f
cdacd dacd 0 90f
cbs bs 0 205f

.control
save v(phi2d) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(rp) v(rpb) v(rn) v(rnb)
+ v(tp) v(tpb) v(tn) v(tnb) v(dach) v(dacd) v(bs) v(xsw.ts) i(vdvdd)
tran 0.02n 1000n 0 0.2n

let half = vdd / 2
let worst = 1
let missing = 0

foreach k 0 1 2 3 4
  let base = 200n * $k

  * phi1 to phi2 gap
  let off = 0
  let on = 1
  let from = base + 85n
  let upto = base + 190n
  foreach s p1 p1d
    let t = -1
    meas tran t when v($s)=$&half fall=1 td=$&from
    if t gt 0 and t lt upto
      if t gt off
        let off = t
      end
    else
      let missing = missing + 1
    end
  end
  foreach s p1b p1db
    let t = -1
    meas tran t when v($s)=$&half rise=1 td=$&from
    if t gt 0 and t lt upto
      if t gt off
        let off = t
      end
    else
      let missing = missing + 1
    end
  end
  foreach s p2 rp rn tp tn
    let t = -1
    meas tran t when v($s)=$&half rise=1 td=$&from
    if t gt 0 and t lt upto and t lt on
      let on = t
    end
  end
  foreach s p2b rpb rnb tpb tnb
    let t = -1
    meas tran t when v($s)=$&half fall=1 td=$&from
    if t gt 0 and t lt upto and t lt on
      let on = t
    end
  end
  if on - off lt worst
    let worst = on - off
  end

  * phi2 to phi1 gap, not in the last clock
  if $k lt 4
    let off = 0
    let on = 1
    let from = base + 185n
    let upto = base + 290n
    foreach s p2 rp rn tp tn
      let t = -1
      meas tran t when v($s)=$&half fall=1 td=$&from
      if t gt 0 and t lt upto and t gt off
        let off = t
      end
    end
    foreach s p2b rpb rnb tpb tnb
      let t = -1
      meas tran t when v($s)=$&half rise=1 td=$&from
      if t gt 0 and t lt upto and t gt off
        let off = t
      end
    end
    foreach s p1 p1d
      let t = -1
      meas tran t when v($s)=$&half rise=1 td=$&from
      if t gt 0 and t lt upto
        if t lt on
          let on = t
        end
      else
        let missing = missing + 1
      end
    end
    foreach s p1b p1db
      let t = -1
      meas tran t when v($s)=$&half fall=1 td=$&from
      if t gt 0 and t lt upto
        if t lt on
          let on = t
        end
      else
        let missing = missing + 1
      end
    end
    if off gt 0 and on - off lt worst
      let worst = on - off
    end
  end
end

* reference select delay after phi2d, rp in clock 0 and rn in clock 1
let delay = -1
let t0 = -1
let t1 = -1
meas tran t0 when v(phi2d)=$&half rise=1 td=95n
meas tran t1 when v(rp)=$&half rise=1 td=95n
if t0 gt 0 and t1 gt t0
  let delay = t1 - t0
end
let t0 = -1
let t1 = -1
meas tran t0 when v(phi2d)=$&half rise=1 td=295n
meas tran t1 when v(rn)=$&half rise=1 td=295n
if t0 gt 0 and t1 gt t0
  if t1 - t0 gt delay
    let delay = t1 - t0
  end
else
  let delay = -1
end

* test step edges, expected at 200 ns and 600 ns, both inside phi1
* The latch powers up in either state, so ts must be low by the end of the first phi1 and
* its edges count from there.
let ts_errors = 0
let first = 100
meas tran first find v(xsw.ts) at=95n
if first gt half
  let ts_errors = ts_errors + 1
end
let t = -1
meas tran t when v(xsw.ts)=$&half rise=1 td=95n
if t lt 200n or t gt 290n
  let ts_errors = ts_errors + 1
end
let t = -1
meas tran t when v(xsw.ts)=$&half fall=1 td=95n
if t lt 600n or t gt 690n
  let ts_errors = ts_errors + 1
end
let t = -1
meas tran t when v(xsw.ts)=$&half cross=3 td=95n
if t gt 0
  let ts_errors = ts_errors + 1
end

* logic levels in phi1, in phi2 with the carrier high and with it low
let decision = vector(5)
let decision[0] = 1
let decision[1] = 0
let decision[2] = 1
let decision[3] = 1
let decision[4] = 0
let step = vector(5) * 0
let step[1] = 1
let step[2] = 1
let logic_errors = 0
let previous = 0
foreach k 0 1 2 3 4
  let yk = decision[$k]
  let sk = step[$k]
  foreach phase 0 1 2
    let ck = 0
    let tk = 200n * $k + 50n
    let ek = vector(7)
    if $phase eq 0
      let ek[0] = 0
      let ek[1] = 0
      let ek[2] = 0
      let ek[3] = 0
      let ek[4] = 1
      let ek[5] = 1
      let ek[6] = previous
    else
      if $phase eq 1
        let ck = 1
        let tk = 200n * $k + 120n
      else
        let tk = 200n * $k + 170n
      end
      let ek[0] = yk
      let ek[1] = 1 - yk
      let ek[2] = sk
      let ek[3] = 1 - sk
      let ek[4] = 1 - yk * (1 - ck)
      let ek[5] = 1 - yk * ck
      let ek[6] = yk
    end
    let n = 0
    foreach s rp rn tp tn dach dacd bs
      let level = -100
      meas tran level find v($s) at=$&tk
      let bit = level gt half
      if level lt -10 or bit ne ek[n]
        let logic_errors = logic_errors + 1
      end
      let n = n + 1
    end
  end
  let previous = yk
end

let idd = 1
meas tran idd avg i(vdvdd) from=0 to=1000n

let worst_ns = worst * 1e9
let delay_ns = delay * 1e9
let idd_ua = abs(idd) * 1e6
if missing eq 0
  echo "swdrv_nonoverlap_ns = $&worst_ns"
else
  echo "swdrv_nonoverlap_ns = failed"
end
if delay gt 0
  echo "swdrv_ref_delay_ns = $&delay_ns"
else
  echo "swdrv_ref_delay_ns = failed"
end
echo "swdrv_ts_errors = $&ts_errors"
echo "swdrv_logic_errors = $&logic_errors"
if idd lt 0
  echo "swdrv_idd_ua = $&idd_ua"
else
  echo "swdrv_idd_ua = failed"
end
.endc

.end
