SEIRO in-band noise, .noise of the first integrator held in its integrating phase plus kT/C
.include ../ip/int1_core.spice
.include ../ip/ota1.spice
.include ../ip/cmfb.spice

* The bench is centred on vcm: vss sits at -vdd/2 and avdd at +vdd/2, so that rshunt holds the summing
* nodes, which no switch reaches in phi2, at vcm. Without it the operating point fails.
.options rshunt=1e10
.csparam vdd={vdd}

vavdd avdd 0 {vdd/2}
vvss vss 0 {-vdd/2}
vcm_s vcm_s 0 0
vrefp_s vrefp_s 0 dc 0.5 ac 0
vrefn_s vrefn_s 0 -0.5
iib avdd ib 10u

* references through 10 ohm and 1 nF, inputs through 1 kohm
rcm vcm_s vcm 10
ccm vcm 0 1n
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n
rinp vcm inp 1k
rinn vcm inn 1k
rwpp vcm wpp 1k
rwpn vcm wpn 1k

* switch gates held static through 50 ohm
vhi hi_s 0 {vdd/2}
vlo lo_s 0 {-vdd/2}
rhi hi_s hi 50
rlo lo_s lo 50

* phi2: p2, rp and tn on, p1, p1d, rn and tp off
xcore inp inn wpp wpn vrefp vrefn vcm gp gn outp outn
+ lo hi hi lo lo hi hi lo lo hi lo hi hi lo avdd vss int1_core
xota gn gx outp outn cmc vbcm ib avdd vss ota1
xcm outp outn cmc vcm vbcm lo hi hi lo avdd vss cmfb

* wires to the amplifier and the next stage, estimates as in int1 and seiro
cw_gp gx 0 10f
cw_gn gn 0 10f
cw_outp outp 0 55f
cw_outn outn 0 55f

* input reference of .noise, in series with the p-side gate
vsig gp gx 0 ac 1

* Inductors give the DC paths that switching gives in the real circuit; they make no noise.
* The common-mode path holds cmc where the switched-capacitor CMFB settles, vbcm plus the
* output common mode's distance from vcm.
bcm cmx 0 v = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lcmc cmc cmx 1e9
lfbp outp gx 1e9
lfbn outn gn 1e9

* differential voltage across Ci, whose charge holds the sampled noise; only the OTA's own
* devices count here, because the switches' noise is the kT/C that noise_post adds
bci ci 0 v = v(xcore.sp) - v(outp) - v(xcore.sn) + v(outn)

* a second core held in phi1 with every pin on a DC level, vcm driven in the last AC run;
* the currents out of inp, wpp and gp give Cs, Cwp and Cst of the p side
vprobe_cm pcm vcm dc 0 ac 0
vprobe_inp vcm pinp 0
vprobe_wpp vcm pwpp 0
vprobe_gp vcm pgp 0
xprobe pinp vcm pwpp vcm vrefp vrefn pcm pgp vcm vcm vcm
+ hi lo lo hi hi lo lo hi lo hi lo hi lo hi avdd vss int1_core

.control
op
let out_cm = (v(outp) + v(outn)) / 2 + vdd / 2
let gate_cm = (v(gx) + v(gn)) / 2 + vdd / 2
echo "noise_out_cm_v = $&out_cm"
echo "noise_gate_cm_v = $&gate_cm"

noise v(ci) vsig dec 20 1 10g 1
setplot noise1
write noise_spectrum.raw

* Held charge per volt at the p-side gate and at vrefp, far inside the loop's bandwidth.
* Their ratio is the summing node's capacitance over Cs.
ac lin 1 100k 100k
let gain = abs(v(ci))
set summing_gain = "$&gain"
alter @vsig[acmag] = 0
alter @vrefp_s[acmag] = 1
ac lin 1 100k 100k
let gain = abs(v(ci) / v(vrefp))
set sampling_gain = "$&gain"
alter @vrefp_s[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let jp = abs(v(xprobe.jp))
let cap_cs = abs(i(vprobe_inp)) / jp / omega * 1e15
let cap_cwp = abs(i(vprobe_wpp)) / jp / omega * 1e15
let cap_cst = abs(i(vprobe_gp)) / jp / omega * 1e15
let cap_ci = cap_cs / $sampling_gain
let cap_sum = cap_cs * $summing_gain / $sampling_gain
let cap_par = cap_sum - cap_cs - cap_cwp
echo "noise_cs_ff = $&cap_cs"
echo "noise_cwp_ff = $&cap_cwp"
echo "noise_cst_ff = $&cap_cst"
echo "noise_ci_ff = $&cap_ci"
echo "noise_summing_ff = $&cap_sum"
echo "noise_summing_parasitic_ff = $&cap_par"
.endc
.end
