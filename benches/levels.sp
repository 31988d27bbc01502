level shifter testbench: lvlup and lvldn delays and static currents
.include ../ip/lvlup.spice
.include ../ip/lvldn.spice

.csparam vdd={vdd}
.csparam vdd_core={vdd_core}

* separate supplies per block for the static currents
vupvdd upvdd 0 {vdd}
vupcore upcore 0 {vdd_core}
vdncore dncore 0 {vdd_core}
vvss vss 0 0

* core-level bit into lvlup, 3.3 V bitstream into lvldn, both high from 100 ns to 300 ns
vupin upins 0 pwl(0 0 100n 0 101n {vdd_core} 300n {vdd_core} 301n 0)
rupin upins upin 1k
vdnin dnins 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
rdnin dnins dnin 1k

xup upin upout upoutb upcore upvdd vss lvlup
xdn dnin dnout dncore vss lvldn

* next stages: heat DAC or swdrv gate on out, core logic on bs_core
cupout upout 0 20f
cupoutb upoutb 0 10f
cdnout dnout 0 20f

.control
save v(upin) v(upout) v(upoutb) v(dnin) v(dnout) i(vupvdd) i(vupcore) i(vdncore)
tran 0.05n 400n 0 0.5n

let core_half = vdd_core / 2
let half = vdd / 2

* lvlup delays, out and outb, both edges
let up_delay = 0
let up_failed = 0
foreach edge rise fall
  let tin = -1
  meas tran tin when v(upin)=$&core_half $edge=1
  foreach node upout upoutb
    let tout = -1
    meas tran tout when v($node)=$&half cross=1 td=$&tin
    if tin lt 0 or tout lt tin or tout gt tin + 100n
      let up_failed = up_failed + 1
    else
      if tout - tin gt up_delay
        let up_delay = tout - tin
      end
    end
  end
end

* lvldn delays, both edges
let dn_delay = 0
let dn_failed = 0
foreach edge rise fall
  let tin = -1
  let tout = -1
  meas tran tin when v(dnin)=$&half $edge=1
  meas tran tout when v(dnout)=$&core_half $edge=1 td=$&tin
  if tin lt 0 or tout lt tin or tout gt tin + 100n
    let dn_failed = dn_failed + 1
  else
    if tout - tin gt dn_delay
      let dn_delay = tout - tin
    end
  end
end

* static currents, input high and input low, the larger
let up_static = 0
let dn_static = 0
let static_failed = 0
foreach window 200n 380n
  let from = $window
  let to = $window + 20n
  foreach source vupvdd vupcore
    let current = -1
    meas tran current avg i($source) from=$&from to=$&to
    if current eq -1
      let static_failed = static_failed + 1
    else
      if abs(current) gt up_static
        let up_static = abs(current)
      end
    end
  end
  let current = -1
  meas tran current avg i(vdncore) from=$&from to=$&to
  if current eq -1
    let static_failed = static_failed + 1
  else
    if abs(current) gt dn_static
      let dn_static = abs(current)
    end
  end
end

let up_ns = up_delay * 1e9
let dn_ns = dn_delay * 1e9
let up_na = up_static * 1e9
let dn_na = dn_static * 1e9
if up_failed eq 0
  echo "lvlup_delay_ns = $&up_ns"
else
  echo "lvlup_delay_ns = failed"
end
if dn_failed eq 0
  echo "lvldn_delay_ns = $&dn_ns"
else
  echo "lvldn_delay_ns = failed"
end
if static_failed eq 0
  echo "lvlup_static_na = $&up_na"
  echo "lvldn_static_na = $&dn_na"
else
  echo "lvlup_static_na = failed"
  echo "lvldn_static_na = failed"
end
.endc

.end
