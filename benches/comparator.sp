comparator testbench: decision time, polarity, offset, supply current and kickback into the second integrator
.include ../ip/comparator.spice
.include ../ip/int2_core.spice
.include ../ip/tgate.spice
.include ../ip/ota2.spice
.include ../ip/cmfb.spice

.param vcm={vdd/2}
.param small=1m
.param large=0.5
.param span=40m
.csparam vdd={vdd}
.csparam span={span}

* supplies
vdvdd dvdd 0 {vdd}
vvss vss 0 0

* clock p1b, low during phi1
vclk clks 0 pulse(0 {vdd} 90n 1n 1n 109n 200n)
rclk clks clk 50

* differential input through 1 kohm, steps at 150 ns
* decisions 0 to 11 hold or toggle y after small and large inputs of both signs:
* -large, -small, +small, +small, -small, -small, +large, +small, +large, -small, -large, +small
* decisions 12 to 75 see a slow ramp from -span to +span for the offset
vinp inps 0 pwl(0 {vcm-large/2} 150n {vcm-large/2} 151n {vcm-small/2} 350n {vcm-small/2} 351n {vcm+small/2}
+ 550n {vcm+small/2} 551n {vcm+small/2} 750n {vcm+small/2} 751n {vcm-small/2} 950n {vcm-small/2}
+ 951n {vcm-small/2} 1150n {vcm-small/2} 1151n {vcm+large/2} 1350n {vcm+large/2} 1351n {vcm+small/2}
+ 1550n {vcm+small/2} 1551n {vcm+large/2} 1750n {vcm+large/2} 1751n {vcm-small/2} 1950n {vcm-small/2}
+ 1951n {vcm-large/2} 2150n {vcm-large/2} 2151n {vcm+small/2} 2350n {vcm+small/2} 2400n {vcm-span/2}
+ 15200n {vcm+span/2})
vinn inns 0 pwl(0 {vcm+large/2} 150n {vcm+large/2} 151n {vcm+small/2} 350n {vcm+small/2} 351n {vcm-small/2}
+ 550n {vcm-small/2} 551n {vcm-small/2} 750n {vcm-small/2} 751n {vcm+small/2} 950n {vcm+small/2}
+ 951n {vcm+small/2} 1150n {vcm+small/2} 1151n {vcm-large/2} 1350n {vcm-large/2} 1351n {vcm-small/2}
+ 1550n {vcm-small/2} 1551n {vcm-large/2} 1750n {vcm-large/2} 1751n {vcm+small/2} 1950n {vcm+small/2}
+ 1951n {vcm+large/2} 2150n {vcm+large/2} 2151n {vcm-small/2} 2350n {vcm-small/2} 2400n {vcm+span/2}
+ 15200n {vcm-span/2})
rinp inps inp 1k
rinn inns inn 1k

xcmp inp inn clk y yb dvdd vss comparator

* swdrv input gates on y
cly y 0 35f
clyb yb 0 5f

* second integrator held in phi1, as it is when the comparator decides
* The 1 Gohm paths set the held output to vd, and the tanh fixture sets cmc; neither acts
* within a clock, so the kickback meets the integrator's own closed-loop output impedance.
.subckt heldint2 outp outn vcm avdd vss vd=1m
vp1 p1 vss {vdd}
vp1b p1b vss 0
vp2 p2 vss 0
vp2b p2b vss {vdd}
vp1d p1d vss {vdd}
vp1db p1db vss 0
vrp rp vss 0
vrpb rpb vss {vdd}
vrn rn vss 0
vrnb rnb vss {vdd}
iib avdd ib 10u
xcore vcm vcm vcm vcm vcm sp sn outp outn p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd vss int2_core
xota sn sp outp outn cmc vbcm ib avdd vss ota2
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss cmfb
cw_outp outp vss 25f
cw_outn outn vss 25f
vsetp setp outp dc {-vd/2}
rdcp setp sp 1e9
vsetn setn outn dc {vd/2}
rdcn setn sn 1e9
bcm cmx vss v='v(vbcm)+0.5*tanh(20*((v(outp)+v(outn))/2-v(vcm)))'
rcm cmx cmc 1e9
.ends heldint2

* one integrator and comparator at +small, another at -small
vavdd avdd 0 {vdd}
vcmref vcm 0 {vcm}
xintp o2pp o2pn vcm avdd vss heldint2 vd={small}
xintn o2np o2nn vcm avdd vss heldint2 vd={-small}
vclkp clkps 0 pulse(0 {vdd} 90n 1n 1n 109n 200n)
rclkp clkps clkp 50
vclkn clkns 0 pulse(0 {vdd} 90n 1n 1n 109n 200n)
rclkn clkns clkn 50
vdvddk dvddk 0 {vdd}
xcmpp o2pp o2pn clkp yp ybp dvddk vss comparator
xcmpn o2np o2nn clkn yn ybn dvddk vss comparator
clyp yp 0 35f
clybp ybp 0 5f
clyn yn 0 35f
clybn ybn 0 5f

.control
save v(clk) v(y) i(vdvdd) v(yp) v(yn) v(o2pp) v(o2pn) v(o2np) v(o2nn)
* Steps of 0.5 ns at most, because the integrator copies make 0.1 ns steps cost ten minutes.
* The error control still follows regeneration, and the delay moved by 5 ps, but the mean
* supply current depends on the step limit (1.8 uA at 0.1 ns, 6.9 uA at 0.5 ns, at tt).
tran 0.02n 15200n 0 0.5n

let half = vdd/2
let worst = 0
let failed = 0

* decision time of the small inputs that toggle y
foreach k 2 4 9 11
  let tclk = -1
  let ty = -1
  let start = (85 + 200 * $k) * 1e-9
  meas tran tclk when v(clk)=$&half rise=1 td=$&start
  meas tran ty when v(y)=$&half cross=1 td=$&start
  if tclk lt 0 or ty lt tclk or ty gt tclk + 100n
    let failed = failed + 1
  else
    let delay = ty - tclk
    if delay gt worst
      let worst = delay
    end
  end
end

* polarity of every decision, sampled late in each evaluation
let errors = 0
let expected = vector(12) * 0
foreach k 2 3 6 7 8 11
  let expected[$k] = 1
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let sample = (180 + 200 * $k) * 1e-9
  let yk = -100
  meas tran yk find v(y) at=$&sample
  let bit = yk gt half
  if yk lt -10 or bit ne expected[$k]
    let errors = errors + 1
  end
end

* offset, from the first decision that flips during the ramp
let tflip = -1
meas tran tflip when v(y)=$&half rise=1 td=2500n
let edge = floor((tflip - 90n) / 200n + 0.5)
let vedge = -span + 2 * span * (edge * 200n + 90n - 2400n) / 12800n
let offset_signed_mv = vedge * 1e3
let offset_mv = abs(vedge) * 1e3

* decisions at the held integrator outputs, every clock
let decision_errors = 0
let k = 0
while k lt 75
  let sample = (180 + 200 * k) * 1e-9
  let yhi = -100
  let ylo = -100
  meas tran yhi find v(yp) at=$&sample
  meas tran ylo find v(yn) at=$&sample
  if yhi lt half
    let decision_errors = decision_errors + 1
  end
  if ylo gt half or ylo lt -10
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end

* kickback, the largest move of each integrator output from its value before the first decision
let kick = 0
let kick_failed = 0
let kick_diff = 0
let held_min = 1
foreach node o2pp o2pn o2np o2nn
  let before = -100
  let top = -100
  let bottom = 100
  meas tran before find v($node) at=85n
  meas tran top max v($node) from=90n to=15200n
  meas tran bottom min v($node) from=90n to=15200n
  let move = top - before
  if before - bottom gt move
    let move = before - bottom
  end
  if before lt -10 or top lt -10 or bottom gt 10
    let kick_failed = 1
  end
  if move gt kick
    let kick = move
  end
end
let dp = v(o2pp) - v(o2pn)
let dn = v(o2np) - v(o2nn)
foreach pair dp dn
  let before = -100
  let top = -100
  let bottom = 100
  meas tran before find $pair at=85n
  meas tran top max $pair from=90n to=15200n
  meas tran bottom min $pair from=90n to=15200n
  let move = top - before
  if before - bottom gt move
    let move = before - bottom
  end
  if move gt kick_diff
    let kick_diff = move
  end
  if abs(before) lt held_min
    let held_min = abs(before)
  end
end

let idd = 1
meas tran idd avg i(vdvdd) from=0 to=2400n

let delay_ns = worst * 1e9
let idd_ua = abs(idd) * 1e6
if failed eq 0
  echo "cmp_delay_ns = $&delay_ns"
else
  echo "cmp_delay_ns = failed"
end
echo "cmp_errors = $&errors"
if tflip gt 2500n
  echo "cmp_offset_mv = $&offset_mv"
  echo "cmp_offset_signed_mv = $&offset_signed_mv"
else
  echo "cmp_offset_mv = failed"
  echo "cmp_offset_signed_mv = failed"
end
let kick_mv = kick * 1e3
let kick_diff_mv = kick_diff * 1e3
let held_mv = held_min * 1e3
echo "cmp_held_input_mv = $&held_mv"
if kick_failed eq 0
  echo "cmp_kickback_mv = $&kick_mv"
  echo "cmp_kickback_diff_mv = $&kick_diff_mv"
else
  echo "cmp_kickback_mv = failed"
  echo "cmp_kickback_diff_mv = failed"
end
echo "cmp_decision_errors = $&decision_errors"
if idd lt 0
  echo "cmp_idd_ua = $&idd_ua"
else
  echo "cmp_idd_ua = failed"
end
.endc

.end
