SEIRO in-band noise, .noise of the first OTA in its integrating phase plus kT/C
.include ../ip/ota1.spice
.include ../ip/cmfb.spice

vavdd avdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib avdd ib 10u

* integrating phase held static
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xota gn gx outp outn cmc vbcm ib avdd 0 ota1
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b avdd 0 cmfb

* noise reference source in series with the p-side gate
vsig gp gx 0 ac 1

* Inductors give the DC paths that switching gives in the real circuit; they make no noise.
* The common-mode path holds cmc where the switched-capacitor CMFB settles, vbcm plus the
* output common mode's distance from vcm.
bcm cmx 0 v = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lcmc cmc cmx 1e9
lfbp outp gp 1e9
lfbn outn gn 1e9
ljp jp vcm 1e9
ljn jn vcm 1e9

* p side: Cst to the summing node, Cs and Cwp to references, Ci to the output, Ch to vcm
.subckt phase2 g j out vcm
xcst1 g j cap_cmim w=9.075u l=9.075u
xcst2 g j cap_cmim w=9.075u l=9.075u
xcst3 g j cap_cmim w=9.075u l=9.075u
xcst4 g j cap_cmim w=9.075u l=9.075u
xcs1 j vcm cap_cmim w=9.075u l=9.075u
xcs2 j vcm cap_cmim w=9.075u l=9.075u
xcs3 j vcm cap_cmim w=9.075u l=9.075u
xcs4 j vcm cap_cmim w=9.075u l=9.075u
xcwp j vcm cap_cmim w=9.075u l=9.075u
xci1 j out cap_cmim w=9.075u l=9.075u
xci2 j out cap_cmim w=9.075u l=9.075u
xci3 j out cap_cmim w=9.075u l=9.075u
xci4 j out cap_cmim w=9.075u l=9.075u
xci5 j out cap_cmim w=9.075u l=9.075u
xci6 j out cap_cmim w=9.075u l=9.075u
xci7 j out cap_cmim w=9.075u l=9.075u
xci8 j out cap_cmim w=9.075u l=9.075u
xch1 out vcm cap_cmim w=9.075u l=9.075u
xch2 out vcm cap_cmim w=9.075u l=9.075u
xch3 out vcm cap_cmim w=9.075u l=9.075u
xch4 out vcm cap_cmim w=9.075u l=9.075u
cw_j j 0 65f
cw_g g 0 10f
cw_out out 0 25f
.ends phase2
xsidep gp jp outp vcm phase2
xsiden gn jn outn vcm phase2

* differential voltage across Ci, whose charge holds the sampled noise
bci ci 0 v = v(jp) - v(outp) - v(jn) + v(outn)

* one capacitor unit at this corner, for kT/C
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=9.075u l=9.075u

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let gate_cm = (v(gp) + v(gn)) / 2
echo "noise_out_cm_v = $&out_cm"
echo "noise_gate_cm_v = $&gate_cm"
noise v(ci) vsig dec 20 1 10g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
ac lin 1 1meg 1meg
let unit_ff = abs(imag(vunit#branch)) / (2 * pi * 1e6) * 1e15
let unit_v = unit_ff
echo "unit_cap_ff = $&unit_v"
.endc
.end
