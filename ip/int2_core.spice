* SEIRO second integrator core: every capacitor unit and switch, plain bottom-plate sampling
* The summing nodes sp and sn are the OTA gates.

.subckt int2_core inp inn vrefp vrefn vcm sp sn outp outn p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd vss

* p side, sampling
xsap_in ap inp p1d p1db avdd vss tgate  $ tracks the first integrator's held output
xsap_rp ap vrefp rp rpb avdd vss tgate  $ as the input switch, same charge to move
xsap_rn ap vrefn rn rnb avdd vss tgate  $ as the input switch, same charge to move
xcsp1 jp ap cap_cmim w=9.075u l=9.075u  $ Cs2 500 fF as four units
xcsp2 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp3 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp4 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* p side, top plate
xsjp_cm jp vcm p1 p1b avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xsjp_s jp sp p2 p2b avdd vss tgate wn=4u wp=8u  $ in the feedback path, pole kept above 200 MHz

* p side, integration
xcip1 sp outp cap_cmim w=9.075u l=9.075u  $ Ci2 1 pF as eight units, gain 0.5
xcip2 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip3 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip4 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip5 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip6 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip7 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip8 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching

* n side, sampling
xsan_in an inn p1d p1db avdd vss tgate  $ tracks the first integrator's held output
xsan_rp an vrefn rp rpb avdd vss tgate  $ as the input switch, same charge to move
xsan_rn an vrefp rn rnb avdd vss tgate  $ as the input switch, same charge to move
xcsn1 jn an cap_cmim w=9.075u l=9.075u  $ Cs2 500 fF as four units
xcsn2 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn3 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn4 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* n side, top plate
xsjn_cm jn vcm p1 p1b avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xsjn_s jn sn p2 p2b avdd vss tgate wn=4u wp=8u  $ in the feedback path, pole kept above 200 MHz

* n side, integration
xcin1 sn outn cap_cmim w=9.075u l=9.075u  $ Ci2 1 pF as eight units, gain 0.5
xcin2 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin3 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin4 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin5 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin6 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin7 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin8 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
.ends int2_core
