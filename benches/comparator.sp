comparator testbench: decision time, polarity, offset and supply current
.include ../ip/comparator.spice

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

.control
save v(clk) v(y) i(vdvdd)
tran 0.02n 15200n 0 0.1n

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
let offset_mv = abs(vedge) * 1e3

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
else
  echo "cmp_offset_mv = failed"
end
if idd lt 0
  echo "cmp_idd_ua = $&idd_ua"
else
  echo "cmp_idd_ua = failed"
end
.endc

.end
