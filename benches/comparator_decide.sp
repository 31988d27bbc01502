comparator decision time at 1 mV from a 1 kohm source, both polarities
.include ../ip/comparator.spice

.param vcm={vdd/2}
.param small=1m
.param large=100m
.csparam vdd={vdd}

vdvdd dvdd 0 {vdd}
vvss vss 0 0

* clock p1b, low while the latch resets, deciding as it rises at 90 ns of each 200 ns clock
vclk clks 0 pulse(0 {vdd} 90n 1n 1n 109n 200n)
rclk clks clk 50

* a large negative input sets y low, then +1 mV must raise it and -1 mV lower it again
vinp inps 0 pwl(0 {vcm-large/2} 150n {vcm-large/2} 151n {vcm+small/2} 350n {vcm+small/2} 351n {vcm-small/2})
vinn inns 0 pwl(0 {vcm+large/2} 150n {vcm+large/2} 151n {vcm-small/2} 350n {vcm-small/2} 351n {vcm+small/2})
rinp inps inp 1k
rinn inns inn 1k

xcmp inp inn clk y yb dvdd vss comparator

* swdrv input gates on y
cly y 0 35f
clyb yb 0 5f

.control
save v(clk) v(y) v(yb)
tran 0.01n 600n 0 0.1n

let half = vdd / 2
let worst = 0
let failed = 0

* y low before the first small decision
let before = -100
meas tran before find v(y) at=280n
if before lt -10 or before gt half
  let failed = failed + 1
end

* each small decision must move y the right way within the clock, and leave yb opposite
foreach k 1 2
  let start = (200 * $k + 80) * 1e-9
  let late = (200 * $k + 180) * 1e-9
  let tclk = -1
  let ty = -1
  let ylate = -100
  let yblate = -100
  meas tran tclk when v(clk)=$&half rise=1 td=$&start
  meas tran ty when v(y)=$&half cross=1 td=$&start
  meas tran ylate find v(y) at=$&late
  meas tran yblate find v(yb) at=$&late
  let want = 2 - $k
  let got = ylate gt half
  let gotb = yblate gt half
  if tclk lt 0 or ty lt tclk or ty gt late or ylate lt -10 or yblate lt -10 or got ne want or gotb eq want
    let failed = failed + 1
  else
    if ty - tclk gt worst
      let worst = ty - tclk
    end
  end
end

let worst_ns = worst * 1e9
if failed eq 0
  echo "cmp_decide_ns = $&worst_ns"
else
  echo "cmp_decide_ns = failed"
end
.endc

.end
