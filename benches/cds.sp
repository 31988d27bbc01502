SEIRO first integrator offset after correlated double sampling
.include ../ip/int1.spice
.include ../ip/int1_core.spice
.include ../ip/int2_core.spice
.include ../ip/tgate.spice
.include ../ip/ota1.spice
.include ../ip/cmfb.spice

.param vcm={vdd/2} vstep=4m tclk=200n

* supplies and references ramp up from 0 V, every node starting at 0 V
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vdd})
vcmsrc vcm_s 0 pwl(0 0 1u {vcm})
rcm vcm_s vcm 10
ccm vcm 0 1n
vrp_s vrp_s 0 pwl(0 0 1u {vcm+0.5})
rrp vrp_s vrefp 10
crp vrefp 0 1n
vrn_s vrn_s 0 pwl(0 0 1u {vcm-0.5})
rrn vrn_s vrefn 10
crn vrefn 0 1n
iib avdd ib pwl(0 0 1u 10u)

* input: zero until clock 40, then a small differential step for the gain
vinp inp_s 0 pwl(0 0 1u {vcm} 7.95u {vcm} 7.951u {vcm+vstep/2})
vinn inn_s 0 pwl(0 0 1u {vcm} 7.95u {vcm} 7.951u {vcm-vstep/2})
rinp inp_s inp 1k
rinn inn_s inn 1k
rwpp vcm wpp 1k
rwpn vcm wpn 1k

* phases, 1 ns edges through 50 ohm
.subckt clk out v1=0 v2=1 td=0 pw=1n per=1n
vsrc src 0 pulse({v1} {v2} {td} 1n 1n {pw} {per})
rsrc src out 50
.ends clk
xp1   p1   clk v1=0 v2={vdd} td=0 pw=89n per={tclk}
xp1b  p1b  clk v1={vdd} v2=0 td=0 pw=89n per={tclk}
xp1d  p1d  clk v1=0 v2={vdd} td=0 pw=93n per={tclk}
xp1db p1db clk v1={vdd} v2=0 td=0 pw=93n per={tclk}
xp2   p2   clk v1=0 v2={vdd} td=100n pw=89n per={tclk}
xp2b  p2b  clk v1={vdd} v2=0 td=100n pw=89n per={tclk}
xtn   tn   clk v1=0 v2={vdd} td=100n pw=93n per={tclk}
xtnb  tnb  clk v1={vdd} v2=0 td=100n pw=93n per={tclk}

* references alternate each clock, so they add no net charge over two clocks
xrp   rp   clk v1=0 v2={vdd} td=100n pw=93n per={2*tclk}
xrpb  rpb  clk v1={vdd} v2=0 td=100n pw=93n per={2*tclk}
xrn   rn   clk v1=0 v2={vdd} td=300n pw=93n per={2*tclk}
xrnb  rnb  clk v1={vdd} v2=0 td=300n pw=93n per={2*tclk}
vtp tp 0 0
vtpb tpb 0 {vdd}

* device under test
xdut inp inn wpp wpn vrefp vrefn vcm o1p o1n ib p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb avdd 0 int1

* second integrator's own core as the load, its summing nodes held at the virtual ground
xload o1p o1n vrefp vrefn vcm vcm vcm vcm vcm p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd 0 int2_core

.save v(o1p) v(o1n)
.tran 5n 12.2u uic

.control
run
let vd = v(o1p) - v(o1n)
let ok = 1
meas tran va0 find vd at=4.085u
meas tran va1 find vd at=8.085u
meas tran vb1 find vd at=12.085u
if length(va0) = 0 or length(va1) = 0 or length(vb1) = 0
  echo "offset_mv = nan (output samples missing)"
else
  let drift_a = (va1 - va0) / 20
  let drift_b = (vb1 - va1) / 20
  let gain = (drift_b - drift_a) / 4m
  let gain_v = gain
  echo "gain = $&gain_v"
  let drift_uv = drift_a * 1e6
  echo "drift_uv_per_clock = $&drift_uv"
  if gain_v > 0.125
    let off = abs(drift_a / gain_v) * 1e3
    echo "offset_mv = $&off"
  else
    echo "offset_mv = nan (integrator gain below a quarter of its design value)"
  end
end
.endc
.end
