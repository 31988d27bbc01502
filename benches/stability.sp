* integrator loop stability by injection between each core and its OTA input
.include ../ip/int1_core.spice
.include ../ip/int2_core.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/cmfb.spice

* The bench is centred on vcm: vss sits at -vdd/2 and avdd at +vdd/2, so that rshunt holds the summing
* nodes that no switch reaches in a phase at vcm. Without it the operating point fails and becomes a
* transient one that leaves the outputs far from balance.
.options rshunt=1e10
.param vcm=0

vavdd avdd 0 {vdd/2}
vss vss 0 {-vdd/2}
vcm vcm_s 0 {vcm}
vrefp vrefp_s 0 {vcm+0.5}
vrefn vrefn_s 0 {vcm-0.5}
iib1a avdd ib1a 10u
iib1b avdd ib1b 10u
iib2a avdd ib2a 10u
iib2b avdd ib2b 10u

* references through 10 ohm and 1 nF, one set for each loop
.subckt refs vcm vrefp vrefn vcm_s vrefp_s vrefn_s
rcm vcm_s vcm 10
ccm vcm 0 1n
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n
.ends refs
xr1a vcm1a vrefp1a vrefn1a vcm_s vrefp_s vrefn_s refs
xr1b vcm1b vrefp1b vrefn1b vcm_s vrefp_s vrefn_s refs
xr2a vcm2a vrefp2a vrefn2a vcm_s vrefp_s vrefn_s refs
xr2b vcm2b vrefp2b vrefn2b vcm_s vrefp_s vrefn_s refs

* switch gates held static through 50 ohm, hia and loa in phi1, hib and lob in phi2
vhi hi_s 0 {vdd/2}
vlo lo_s 0 {-vdd/2}
rhia hi_s hia 50
rloa lo_s loa 50
rhib hi_s hib 50
rlob lo_s lob 50

* The 1 Gohm paths and the tanh fixtures only set the operating point, the clocked switches do this on chip.
* The gate paths return only the differential output and hold the gates' common mode at vcm, because
* plain resistors from the outputs let phi2 settle with both outputs at the rail at ff_hot.

* int1 in phi1: p1 and p1d on, output held through Ch, offset stored on Cst, int2 sampling the output
* OTA side g1ap, g1an and core side n1ap, n1an of the break; the OTA's inp is the core's gn
xk1a vcm1a vcm1a vcm1a vcm1a vrefp1a vrefn1a vcm1a n1an n1ap o1ap o1an
+ hia loa loa hia hia loa loa hia loa hia loa hia loa hia avdd vss int1_core
xo1a g1ap g1an o1ap o1an c1a vb1a ib1a avdd vss ota1
xf1a o1ap o1an c1an vcm1a vb1a hia loa loa hia avdd vss cmfb
xl1a o1ap o1an vrefp1a vrefn1a vcm1a vcm1a vcm1a vcm1a vcm1a
+ hia loa loa hia hia loa loa hia loa hia avdd vss int2_core
vi1ap g1ap n1ap dc 0 ac 0.5
vi1an g1an n1an dc 0 ac 0.5 180
vc1a c1a c1an dc 0 ac 0
bd1ap f1ap 0 v='v(vcm1a)+(v(o1ap)-v(o1an))/2'
rd1ap f1ap n1an 1e9
bd1an f1an 0 v='v(vcm1a)-(v(o1ap)-v(o1an))/2'
rd1an f1an n1ap 1e9
bcm1a e1a 0 v='v(vb1a)+0.5*tanh(20*((v(o1ap)+v(o1an))/2-v(vcm1a)))'
rcm1a e1a c1an 1e8

* int1 in phi2: p2, rp and tn on, integrating into Ci with the gate on the summing node through Cst
xk1b vcm1b vcm1b vcm1b vcm1b vrefp1b vrefn1b vcm1b n1bn n1bp o1bp o1bn
+ lob hib hib lob lob hib hib lob lob hib lob hib hib lob avdd vss int1_core
xo1b g1bp g1bn o1bp o1bn c1b vb1b ib1b avdd vss ota1
xf1b o1bp o1bn c1bn vcm1b vb1b lob hib hib lob avdd vss cmfb
xl1b o1bp o1bn vrefp1b vrefn1b vcm1b vcm1b vcm1b vcm1b vcm1b
+ lob hib hib lob lob hib hib lob lob hib avdd vss int2_core
vi1bp g1bp n1bp dc 0 ac 0.5
vi1bn g1bn n1bn dc 0 ac 0.5 180
vc1b c1b c1bn dc 0 ac 0
bd1bp f1bp 0 v='v(vcm1b)+(v(o1bp)-v(o1bn))/2'
rd1bp f1bp n1bn 1e9
bd1bn f1bn 0 v='v(vcm1b)-(v(o1bp)-v(o1bn))/2'
rd1bn f1bn n1bp 1e9
bcm1b e1b 0 v='v(vb1b)+0.5*tanh(20*((v(o1bp)+v(o1bn))/2-v(vcm1b)))'
rcm1b e1b c1bn 1e8

* int1 wire estimates, as in int1 and seiro
cw1ap g1ap 0 10f
cw1an g1an 0 10f
cw1bp g1bp 0 10f
cw1bn g1bn 0 10f
cq1ap o1ap 0 55f
cq1an o1an 0 55f
cq1bp o1bp 0 55f
cq1bn o1bn 0 55f

* int2 in phi1: Ci2 alone on the summing node, input through 1 kohm from a held int1 output
xk2a i2ap i2an vrefp2a vrefn2a vcm2a n2an n2ap o2ap o2an
+ hia loa loa hia hia loa loa hia loa hia avdd vss int2_core
xo2a g2ap g2an o2ap o2an c2a vb2a ib2a avdd vss ota2
xf2a o2ap o2an c2an vcm2a vb2a hia loa loa hia avdd vss cmfb
ri2ap vcm2a i2ap 1k
ri2an vcm2a i2an 1k
vi2ap g2ap n2ap dc 0 ac 0.5
vi2an g2an n2an dc 0 ac 0.5 180
vc2a c2a c2an dc 0 ac 0
bd2ap f2ap 0 v='v(vcm2a)+(v(o2ap)-v(o2an))/2'
rd2ap f2ap n2an 1e9
bd2an f2an 0 v='v(vcm2a)-(v(o2ap)-v(o2an))/2'
rd2an f2an n2ap 1e9
bcm2a e2a 0 v='v(vb2a)+0.5*tanh(20*((v(o2ap)+v(o2an))/2-v(vcm2a)))'
rcm2a e2a c2an 1e8

* int2 in phi2: Cs2 joins the summing node, its plate on vrefp
xk2b i2bp i2bn vrefp2b vrefn2b vcm2b n2bn n2bp o2bp o2bn
+ lob hib hib lob lob hib hib lob lob hib avdd vss int2_core
xo2b g2bp g2bn o2bp o2bn c2b vb2b ib2b avdd vss ota2
xf2b o2bp o2bn c2bn vcm2b vb2b lob hib hib lob avdd vss cmfb
ri2bp vcm2b i2bp 1k
ri2bn vcm2b i2bn 1k
vi2bp g2bp n2bp dc 0 ac 0.5
vi2bn g2bn n2bn dc 0 ac 0.5 180
vc2b c2b c2bn dc 0 ac 0
bd2bp f2bp 0 v='v(vcm2b)+(v(o2bp)-v(o2bn))/2'
rd2bp f2bp n2bn 1e9
bd2bn f2bn 0 v='v(vcm2b)-(v(o2bp)-v(o2bn))/2'
rd2bn f2bn n2bp 1e9
bcm2b e2b 0 v='v(vb2b)+0.5*tanh(20*((v(o2bp)+v(o2bn))/2-v(vcm2b)))'
rcm2b e2b c2bn 1e8

* int2 output wires and the comparator input, estimates
cq2ap o2ap 0 75f
cq2an o2an 0 75f
cq2bp o2bp 0 75f
cq2bn o2bn 0 75f

* current injectors for the second half of each loop measurement
ij1ap 0 g1ap dc 0 ac 0
ij1an 0 g1an dc 0 ac 0 180
ic1a 0 c1a dc 0 ac 0
ij1bp 0 g1bp dc 0 ac 0
ij1bn 0 g1bn dc 0 ac 0 180
ic1b 0 c1b dc 0 ac 0
ij2ap 0 g2ap dc 0 ac 0
ij2an 0 g2an dc 0 ac 0 180
ic2a 0 c2a dc 0 ac 0
ij2bp 0 g2bp dc 0 ac 0
ij2bn 0 g2bn dc 0 ac 0 180
ic2b 0 c2b dc 0 ac 0

.control
save none
save n1ap n1an g1ap g1an c1a c1an vi1ap#branch vi1an#branch vc1a#branch n1bp n1bn g1bp g1bn c1b c1bn vi1bp#branch vi1bn#branch vc1b#branch n2ap n2an g2ap g2an c2a c2an vi2ap#branch vi2an#branch vc2a#branch n2bp n2bn g2bp g2bn c2b c2bn vi2bp#branch vi2bn#branch vc2b#branch

* Each loop is measured twice, by a series voltage and by a shunt current at the same break, and the two are
* combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), because the cmc pin is not a high impedance next to the CMFB caps.

* differential, voltage
ac dec 40 1e4 2e9
let tv1a = -(v(n1ap)-v(n1an))/(v(g1ap)-v(g1an))
let tv1b = -(v(n1bp)-v(n1bn))/(v(g1bp)-v(g1bn))
let tv2a = -(v(n2ap)-v(n2an))/(v(g2ap)-v(g2an))
let tv2b = -(v(n2bp)-v(n2bn))/(v(g2bp)-v(g2bn))

* differential, current
alter @vi1ap[acmag] = 0
alter @vi1an[acmag] = 0
alter @ij1ap[acmag] = 0.5
alter @ij1an[acmag] = 0.5
alter @vi1bp[acmag] = 0
alter @vi1bn[acmag] = 0
alter @ij1bp[acmag] = 0.5
alter @ij1bn[acmag] = 0.5
alter @vi2ap[acmag] = 0
alter @vi2an[acmag] = 0
alter @ij2ap[acmag] = 0.5
alter @ij2an[acmag] = 0.5
alter @vi2bp[acmag] = 0
alter @vi2bn[acmag] = 0
alter @ij2bp[acmag] = 0.5
alter @ij2bn[acmag] = 0.5
ac dec 40 1e4 2e9
let ti1a = (i(vi1ap)-i(vi1an))/(1-(i(vi1ap)-i(vi1an)))
let tl = (ac1.tv1a*ti1a - 1)/(ac1.tv1a + ti1a + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int1_phi1 = "$&pm"
    set ugf_int1_phi1 = "$&ugf"
  end
end
let ti1b = (i(vi1bp)-i(vi1bn))/(1-(i(vi1bp)-i(vi1bn)))
let tl = (ac1.tv1b*ti1b - 1)/(ac1.tv1b + ti1b + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int1_phi2 = "$&pm"
    set ugf_int1_phi2 = "$&ugf"
  end
end
let ti2a = (i(vi2ap)-i(vi2an))/(1-(i(vi2ap)-i(vi2an)))
let tl = (ac1.tv2a*ti2a - 1)/(ac1.tv2a + ti2a + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int2_phi1 = "$&pm"
    set ugf_int2_phi1 = "$&ugf"
  end
end
let ti2b = (i(vi2bp)-i(vi2bn))/(1-(i(vi2bp)-i(vi2bn)))
let tl = (ac1.tv2b*ti2b - 1)/(ac1.tv2b + ti2b + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int2_phi2 = "$&pm"
    set ugf_int2_phi2 = "$&ugf"
  end
end

* common mode, voltage
alter @ij1ap[acmag] = 0
alter @ij1an[acmag] = 0
alter @vc1a[acmag] = 1
alter @ij1bp[acmag] = 0
alter @ij1bn[acmag] = 0
alter @vc1b[acmag] = 1
alter @ij2ap[acmag] = 0
alter @ij2an[acmag] = 0
alter @vc2a[acmag] = 1
alter @ij2bp[acmag] = 0
alter @ij2bn[acmag] = 0
alter @vc2b[acmag] = 1
ac dec 40 1e4 2e9
let tv1a = -v(c1an)/v(c1a)
let tv1b = -v(c1bn)/v(c1b)
let tv2a = -v(c2an)/v(c2a)
let tv2b = -v(c2bn)/v(c2b)

* common mode, current
alter @vc1a[acmag] = 0
alter @ic1a[acmag] = 1
alter @vc1b[acmag] = 0
alter @ic1b[acmag] = 1
alter @vc2a[acmag] = 0
alter @ic2a[acmag] = 1
alter @vc2b[acmag] = 0
alter @ic2b[acmag] = 1
ac dec 40 1e4 2e9
let ti1a = i(vc1a)/(1-i(vc1a))
let tl = (ac3.tv1a*ti1a - 1)/(ac3.tv1a + ti1a + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int1_phi1_cm = "$&pm"
    set ugf_int1_phi1_cm = "$&ugf"
  end
end
let ti1b = i(vc1b)/(1-i(vc1b))
let tl = (ac3.tv1b*ti1b - 1)/(ac3.tv1b + ti1b + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int1_phi2_cm = "$&pm"
    set ugf_int1_phi2_cm = "$&ugf"
  end
end
let ti2a = i(vc2a)/(1-i(vc2a))
let tl = (ac3.tv2a*ti2a - 1)/(ac3.tv2a + ti2a + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int2_phi1_cm = "$&pm"
    set ugf_int2_phi1_cm = "$&ugf"
  end
end
let ti2b = i(vc2b)/(1-i(vc2b))
let tl = (ac3.tv2b*ti2b - 1)/(ac3.tv2b + ti2b + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = -1e9
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 0
  if phu > -1e8
    let pm = 180+phu
    let ugf = fu/1e6
    set pm_int2_phi2_cm = "$&pm"
    set ugf_int2_phi2_cm = "$&ugf"
  end
end

* worst phase of each loop
if $?pm_int1_phi1
  if $?pm_int1_phi2
    let pa = $pm_int1_phi1
    let pb = $pm_int1_phi2
    if pb < pa
      let pa = pb
    end
    set pm_int1 = "$&pa"
  end
end
if $?pm_int1_phi1_cm
  if $?pm_int1_phi2_cm
    let pa = $pm_int1_phi1_cm
    let pb = $pm_int1_phi2_cm
    if pb < pa
      let pa = pb
    end
    set pm_int1_cm = "$&pa"
  end
end
if $?pm_int2_phi1
  if $?pm_int2_phi2
    let pa = $pm_int2_phi1
    let pb = $pm_int2_phi2
    if pb < pa
      let pa = pb
    end
    set pm_int2 = "$&pa"
  end
end
if $?pm_int2_phi1_cm
  if $?pm_int2_phi2_cm
    let pa = $pm_int2_phi1_cm
    let pb = $pm_int2_phi2_cm
    if pb < pa
      let pa = pb
    end
    set pm_int2_cm = "$&pa"
  end
end

* report
if $?pm_int1
  echo "int1_pm_deg = $pm_int1"
end
if $?pm_int1_phi1
  echo "int1_phi1_pm_deg = $pm_int1_phi1"
  echo "int1_phi1_ugf_mhz = $ugf_int1_phi1"
end
if $?pm_int1_phi2
  echo "int1_phi2_pm_deg = $pm_int1_phi2"
  echo "int1_phi2_ugf_mhz = $ugf_int1_phi2"
end
if $?pm_int1_cm
  echo "int1_cm_pm_deg = $pm_int1_cm"
end
if $?pm_int1_phi1_cm
  echo "int1_phi1_cm_pm_deg = $pm_int1_phi1_cm"
  echo "int1_phi1_cm_ugf_mhz = $ugf_int1_phi1_cm"
end
if $?pm_int1_phi2_cm
  echo "int1_phi2_cm_pm_deg = $pm_int1_phi2_cm"
  echo "int1_phi2_cm_ugf_mhz = $ugf_int1_phi2_cm"
end
if $?pm_int2
  echo "int2_pm_deg = $pm_int2"
end
if $?pm_int2_phi1
  echo "int2_phi1_pm_deg = $pm_int2_phi1"
  echo "int2_phi1_ugf_mhz = $ugf_int2_phi1"
end
if $?pm_int2_phi2
  echo "int2_phi2_pm_deg = $pm_int2_phi2"
  echo "int2_phi2_ugf_mhz = $ugf_int2_phi2"
end
if $?pm_int2_cm
  echo "int2_cm_pm_deg = $pm_int2_cm"
end
if $?pm_int2_phi1_cm
  echo "int2_phi1_cm_pm_deg = $pm_int2_phi1_cm"
  echo "int2_phi1_cm_ugf_mhz = $ugf_int2_phi1_cm"
end
if $?pm_int2_phi2_cm
  echo "int2_phi2_cm_pm_deg = $pm_int2_phi2_cm"
  echo "int2_phi2_cm_ugf_mhz = $ugf_int2_phi2_cm"
end
.endc
.end
