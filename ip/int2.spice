* SEIRO second integrator, plain bottom-plate sampling

.subckt int2_switch a b on onb avdd vss wn=2u wp=4u
xn a on b vss sg13_hv_nmos w={wn} l=0.45u $ matched to its partner on the other side
xp a onb b avdd sg13_hv_pmos w={wp} l=0.45u $ matched to its partner on the other side
.ends int2_switch

.subckt int2 inp inn vrefp vrefn vcm outp outn ib p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd vss

* amplifier and common-mode loop
xota sn sp outp outn cmc vbcm ib avdd vss ota2
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss cmfb

* p side, sampling
xsap_in ap inp p1d p1db avdd vss int2_switch  $ tracks the first integrator's held output
xsap_rp ap vrefp rp rpb avdd vss int2_switch  $ as the input switch, same charge to move
xsap_rn ap vrefn rn rnb avdd vss int2_switch  $ as the input switch, same charge to move
xcsp1 jp ap cap_cmim w=9.075u l=9.075u  $ Cs2 500 fF as four units
xcsp2 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp3 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp4 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* p side, top plate
xsjp_cm jp vcm p1 p1b avdd vss int2_switch wn=1u wp=2u  $ small, only resets a plate to vcm
xsjp_s jp sp p2 p2b avdd vss int2_switch wn=4u wp=8u  $ in the feedback path, pole kept above 200 MHz

* p side, integration
xcip1 sp outp cap_cmim w=9.075u l=9.075u  $ Ci2 1 pF as eight units, gain 0.5
xcip2 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip3 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip4 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip5 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip6 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip7 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip8 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching

* p side, wire estimates
cw_ap ap 0 15f
cw_jp jp 0 15f
cw_sp sp 0 15f
cw_outp outp 0 25f
* n side, sampling
xsan_in an inn p1d p1db avdd vss int2_switch  $ tracks the first integrator's held output
xsan_rp an vrefn rp rpb avdd vss int2_switch  $ as the input switch, same charge to move
xsan_rn an vrefp rn rnb avdd vss int2_switch  $ as the input switch, same charge to move
xcsn1 jn an cap_cmim w=9.075u l=9.075u  $ Cs2 500 fF as four units
xcsn2 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn3 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn4 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* n side, top plate
xsjn_cm jn vcm p1 p1b avdd vss int2_switch wn=1u wp=2u  $ small, only resets a plate to vcm
xsjn_s jn sn p2 p2b avdd vss int2_switch wn=4u wp=8u  $ in the feedback path, pole kept above 200 MHz

* n side, integration
xcin1 sn outn cap_cmim w=9.075u l=9.075u  $ Ci2 1 pF as eight units, gain 0.5
xcin2 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin3 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin4 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin5 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin6 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin7 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin8 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching

* n side, wire estimates
cw_an an 0 15f
cw_jn jn 0 15f
cw_sn sn 0 15f
cw_outn outn 0 25f
.ends int2
