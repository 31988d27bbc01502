* ota open-loop figures with the integrating-phase loads of the cores
.include ../ip/int1_core.spice
.include ../ip/int2_core.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/cmfb.spice

* The bench is centred on vcm: vss sits at -vdd/2 and avdd at +vdd/2, so that rshunt holds the summing
* nodes, which no switch reaches in phi2, at vcm. Without it the operating point fails.
.options rshunt=1e10
.param vcm=0

* supplies, one per OTA under test so each current is read alone
vss vss 0 {-vdd/2}
vcm_s vcm_s 0 {vcm}
vrefp_s vrefp_s 0 {vcm+0.5}
vrefn_s vrefn_s 0 {vcm-0.5}
vavdd_a1 avdd_a1 0 {vdd/2}
vavdd_a2 avdd_a2 0 {vdd/2}
vavdd avdd 0 {vdd/2}
iib_a1 avdd_a1 ib_a1 10u
iib_a2 avdd_a2 ib_a2 10u
iib_b1 avdd ib_b1 10u
iib_b2 avdd ib_b2 10u
iib_c1 avdd ib_c1 10u
iib_c2 avdd ib_c2 10u

* references through 10 ohm and 1 nF
rcm vcm_s vcm 10
ccm vcm 0 1n
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n

* switch gates held in phi2 through 50 ohm: p2, rp and tn on
vhi hi_s 0 {vdd/2}
vlo lo_s 0 {-vdd/2}
rhi hi_s hi 50
rlo lo_s lo 50

* open loop, ota1: gates driven, int1_core in phi2 as load with its gate pins on vcm
vina1p sa1p 0 dc {vcm} ac 0.5
vina1n sa1n 0 dc {vcm} ac 0.5 180
rina1p sa1p ga1p 1k
rina1n sa1n ga1n 1k
xa1 ga1p ga1n oa1p oa1n cma1 vbcma1 ib_a1 avdd_a1 vss ota1
xfa1 oa1p oa1n cma1 vcm vbcma1 lo hi hi lo avdd_a1 vss cmfb
xla1 vcm vcm vcm vcm vrefp vrefn vcm vcm vcm oa1p oa1n
+ lo hi hi lo lo hi hi lo lo hi lo hi hi lo avdd vss int1_core
cw_a1p oa1p 0 55f
cw_a1n oa1n 0 55f
* The common-mode fixtures act at DC only. Their gain stays at 10 because a stiffer loop makes the operating
* point fail at ss_cold.
bcm_a1 cmx_a1 0 v='v(vbcma1)+0.5*tanh(20*((v(oa1p)+v(oa1n))/2-v(vcm)))'
rcm_a1 cmx_a1 cma1 1e8

* open loop, ota2: int2_core in phi2 as load, its summing pins a copy of the gate with cg_* standing in
vina2p sa2p 0 dc {vcm} ac 0.5
vina2n sa2n 0 dc {vcm} ac 0.5 180
rina2p sa2p ga2p 1k
rina2n sa2n ga2n 1k
xa2 ga2p ga2n oa2p oa2n cma2 vbcma2 ib_a2 avdd_a2 vss ota2
xfa2 oa2p oa2n cma2 vcm vbcma2 lo hi hi lo avdd_a2 vss cmfb
xla2 vcm vcm vrefp vrefn vcm sa2p_s sa2n_s oa2p oa2n
+ lo hi hi lo lo hi hi lo lo hi avdd vss int2_core
cg_a2p sa2p_s 0 50f
cg_a2n sa2n_s 0 50f
rdc_a2p sa2p_s vcm 1e9
rdc_a2n sa2n_s vcm 1e9
ccmp_a2p oa2p 0 75f
ccmp_a2n oa2n 0 75f
bcm_a2 cmx_a2 0 v='v(vbcma2)+0.5*tanh(20*((v(oa2p)+v(oa2n))/2-v(vcm)))'
rcm_a2 cmx_a2 cma2 1e8

* DC transfer for gain and swing, both OTAs on one swept input
vx x 0 0
eb1p gb1p vcm vol='v(x)/2'
eb1n gb1n vcm vol='-v(x)/2'
xb1 gb1p gb1n ob1p ob1n cmb1 vbcmb1 ib_b1 avdd vss ota1
bcm_b1 cmx_b1 0 v='v(vbcmb1)+0.5*tanh(20*((v(ob1p)+v(ob1n))/2-v(vcm)))'
rcm_b1 cmx_b1 cmb1 1e6
eb2p gb2p vcm vol='v(x)/2'
eb2n gb2n vcm vol='-v(x)/2'
xb2 gb2p gb2n ob2p ob2n cmb2 vbcmb2 ib_b2 avdd vss ota2
bcm_b2 cmx_b2 0 v='v(vbcmb2)+0.5*tanh(20*((v(ob2p)+v(ob2n))/2-v(vcm)))'
rcm_b2 cmx_b2 cmb2 1e6

* integrating phase with a full reference step on the sampling plates, through the cores' rp switches
vstp stp 0 pulse(0 1 10n 1n 1n 99n 400n)
* The p plates fall, so each p output rises first as in the slew measures below.
estpp stpp 0 vol='v(vcm)+0.5-v(stp)'
estpn stpn 0 vol='v(vcm)-0.5+v(stp)'
rstp1p stpp plp1 1k
rstp1n stpn pln1 1k
rstp2p stpp plp2 1k
rstp2n stpn pln2 1k

* ota1 closed through int1_core; the OTA's inp is the core's gn. The gate paths return only the
* differential output, so the gates' common mode stays at vcm.
xc1 gc1n gc1p oc1p oc1n cmc1 vbcmc1 ib_c1 avdd vss ota1
xfc1 oc1p oc1n cmc1 vcm vbcmc1 lo hi hi lo avdd vss cmfb
xkc1 vcm vcm vcm vcm plp1 pln1 vcm gc1p gc1n oc1p oc1n
+ lo hi hi lo lo hi hi lo lo hi lo hi hi lo avdd vss int1_core
cw_c1gp gc1p 0 10f
cw_c1gn gc1n 0 10f
cw_c1p oc1p 0 55f
cw_c1n oc1n 0 55f
bfb_c1p fb_c1p 0 v='v(vcm)+(v(oc1p)-v(oc1n))/2'
rfb_c1p fb_c1p gc1p 1e9
bfb_c1n fb_c1n 0 v='v(vcm)-(v(oc1p)-v(oc1n))/2'
rfb_c1n fb_c1n gc1n 1e9
bcm_c1 cmx_c1 0 v='v(vbcmc1)+0.5*tanh(20*((v(oc1p)+v(oc1n))/2-v(vcm)))'
rcm_c1 cmx_c1 cmc1 1e8

* ota2 closed through int2_core; the OTA's inp is the core's sn
xc2 sc2n sc2p oc2p oc2n cmc2 vbcmc2 ib_c2 avdd vss ota2
xfc2 oc2p oc2n cmc2 vcm vbcmc2 lo hi hi lo avdd vss cmfb
xkc2 vcm vcm plp2 pln2 vcm sc2p sc2n oc2p oc2n
+ lo hi hi lo lo hi hi lo lo hi avdd vss int2_core
ccmp_c2p oc2p 0 75f
ccmp_c2n oc2n 0 75f
bfb_c2p fb_c2p 0 v='v(vcm)+(v(oc2p)-v(oc2n))/2'
rfb_c2p fb_c2p sc2p 1e9
bfb_c2n fb_c2n 0 v='v(vcm)-(v(oc2p)-v(oc2n))/2'
rfb_c2n fb_c2n sc2n 1e9
bcm_c2 cmx_c2 0 v='v(vbcmc2)+0.5*tanh(20*((v(oc2p)+v(oc2n))/2-v(vcm)))'
rcm_c2 cmx_c2 cmc2 1e8

.control
save none
save oa1p oa1n oa2p oa2n ga1p ga1n ga2p ga2n ob1p ob1n ob2p ob2n oc1p oc2p vavdd_a1#branch vavdd_a2#branch

* supply current
op
let cur = -1e6*vavdd_a1#branch
if cur > 0
  set cur1 = "$&cur"
end
let cur = -1e6*vavdd_a2#branch
if cur > 0
  set cur2 = "$&cur"
end

* open-loop gain, GBW and phase margin
ac dec 40 10 2g
let vod = (v(oa1p)-v(oa1n))/(v(ga1p)-v(ga1n))
let gdb = db(vod)
let ph = 180/pi*cph(vod)
let fu = -1
let phu = -1e9
meas ac fu when gdb=0 fall=1
meas ac phu find ph when gdb=0 fall=1
if fu > 0
  let gbw = fu/1e6
  set gbw1 = "$&gbw"
  if phu > -1e8
    let pm = 180+phu
    set pm1 = "$&pm"
  end
end

let vod = (v(oa2p)-v(oa2n))/(v(ga2p)-v(ga2n))
let gdb = db(vod)
let ph = 180/pi*cph(vod)
let fu = -1
let phu = -1e9
meas ac fu when gdb=0 fall=1
meas ac phu find ph when gdb=0 fall=1
if fu > 0
  let gbw = fu/1e6
  set gbw2 = "$&gbw"
  if phu > -1e8
    let pm = 180+phu
    set pm2 = "$&pm"
  end
end

* DC gain and swing
dc vx -3m 3m 2u
let vod = v(ob1p)-v(ob1n)
let gain = abs(deriv(vod))
let g0 = -1
let vlo = 1e9
let vhi = -1e9
meas dc g0 find gain when vod=0
if g0 > 0
  let a0db = db(g0)
  set a0db1 = "$&a0db"
  let half = g0/2
  meas dc vlo find vod when gain=half rise=1
  meas dc vhi find vod when gain=half fall=last
  if vlo < 0
    if vhi > 0
      let sw = -vlo/2
      if vhi < -vlo
        let sw = vhi/2
      end
      set sw1 = "$&sw"
    end
  end
end

let vod = v(ob2p)-v(ob2n)
let gain = abs(deriv(vod))
let g0 = -1
let vlo = 1e9
let vhi = -1e9
meas dc g0 find gain when vod=0
if g0 > 0
  let a0db = db(g0)
  set a0db2 = "$&a0db"
  let half = g0/2
  meas dc vlo find vod when gain=half rise=1
  meas dc vhi find vod when gain=half fall=last
  if vlo < 0
    if vhi > 0
      let sw = -vlo/2
      if vhi < -vlo
        let sw = vhi/2
      end
      set sw2 = "$&sw"
    end
  end
end

* slew in the integrating configuration
tran 0.05n 200n 0 0.05n
linearize oc1p oc2p
let sl = deriv(v(oc1p))
let up = -1
let dn = 1
meas tran up max sl from=10n to=105n
meas tran dn min sl from=110n to=200n
if up > 0
  if dn < 0
    let slew = up/1e6
    if -dn < up
      let slew = -dn/1e6
    end
    set slew1 = "$&slew"
  end
end

let sl = deriv(v(oc2p))
let up = -1
let dn = 1
meas tran up max sl from=10n to=105n
meas tran dn min sl from=110n to=200n
if up > 0
  if dn < 0
    let slew = up/1e6
    if -dn < up
      let slew = -dn/1e6
    end
    set slew2 = "$&slew"
  end
end

* report
if $?a0db1
  echo "ota1_gain_db = $a0db1"
end
if $?gbw1
  echo "ota1_gbw_mhz = $gbw1"
end
if $?pm1
  echo "ota1_pm_open_deg = $pm1"
end
if $?slew1
  echo "ota1_slew_v_us = $slew1"
end
if $?sw1
  echo "ota1_swing_v = $sw1"
end
if $?cur1
  echo "ota1_current_ua = $cur1"
end
if $?a0db2
  echo "ota2_gain_db = $a0db2"
end
if $?gbw2
  echo "ota2_gbw_mhz = $gbw2"
end
if $?pm2
  echo "ota2_pm_open_deg = $pm2"
end
if $?slew2
  echo "ota2_slew_v_us = $slew2"
end
if $?sw2
  echo "ota2_swing_v = $sw2"
end
if $?cur2
  echo "ota2_current_ua = $cur2"
end
.endc
.end
