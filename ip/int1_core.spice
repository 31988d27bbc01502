* SEIRO first integrator core: every capacitor unit and switch, bottom-plate sampling with CDS
* The OTA gates are gp and gn, and each side's storage cap ends on the gate that turns its own output down.

.subckt int1_core inp inn wpp wpn vrefp vrefn vcm gp gn outp outn p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb avdd vss

* p side, sampling cap input plate
xsap_in ap inp p1d p1db avdd vss tgate  $ 500 fF settles well inside phi1d
xsap_rp ap vrefp rp rpb avdd vss tgate  $ as the input switch, same charge to move
xsap_rn ap vrefn rn rnb avdd vss tgate  $ as the input switch, same charge to move
xcsp1 jp ap cap_cmim w=9.075u l=9.075u  $ Cs 500 fF as four 125 fF units
xcsp2 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp3 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsp4 jp ap cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* p side, working-point cap input plate
xsbp_in bp wpp p1d p1db avdd vss tgate wn=1u wp=2u  $ drives one unit only
xsbp_cm bp vcm tn tnb avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xsbp_ts bp vrefn tp tpb avdd vss tgate wn=1u wp=2u  $ crossed reference adds Cwp x 1.0 V
xcwpp jp bp cap_cmim w=9.075u l=9.075u  $ Cwp = Cs/4 sets the 0.25 FS working-point range and test step

* p side, offset storage
xsjp_cm jp vcm p1 p1b avdd vss tgate wn=0.5u wp=0.5u  $ minimum, its channel charge mismatch lands on the summing node; tau near 12 ns on 1.7 pF, seven in phi1
xcstp1 jp gp cap_cmim w=9.075u l=9.075u  $ Cst 1 pF as eight units keeps its kT/C near 10 uV in band at 85 C; top plate on the summing node, so the gate takes the bottom plate
xcstp2 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp3 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp4 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp5 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp6 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp7 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstp8 jp gp cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching

* p side, integration
xsjp_s jp sp p2 p2b avdd vss tgate wn=2u wp=0.5u  $ 1.7 kohm near vcm, about 2 ns with Ci; PMOS minimum, near vcm it adds charge but little conductance
xcip1 sp outp cap_cmim w=9.075u l=9.075u  $ Ci 1 pF as eight units, gain Cs/Ci = 0.5
xcip2 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip3 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip4 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip5 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip6 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip7 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcip8 sp outp cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching

* p side, output hold
xshp_g hp gp p1 p1b avdd vss tgate wn=0.5u wp=0.5u  $ minimum, its charge lands on the gate; 6.5 to 7 kohm keeps the phi1 margin above 70 deg
xshp_cm hp vcm p2 p2b avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xchp1 hp outp cap_cmim w=9.075u l=9.075u  $ Ch 500 fF keeps the OTA in feedback through phi1
xchp2 hp outp cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching
xchp3 hp outp cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching
xchp4 hp outp cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching

* n side, sampling cap input plate
xsan_in an inn p1d p1db avdd vss tgate  $ 500 fF settles well inside phi1d
xsan_rp an vrefn rp rpb avdd vss tgate  $ as the input switch, same charge to move
xsan_rn an vrefp rn rnb avdd vss tgate  $ as the input switch, same charge to move
xcsn1 jn an cap_cmim w=9.075u l=9.075u  $ Cs 500 fF as four 125 fF units
xcsn2 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn3 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching
xcsn4 jn an cap_cmim w=9.075u l=9.075u $ unit of Cs, separate for matching

* n side, working-point cap input plate
xsbn_in bn wpn p1d p1db avdd vss tgate wn=1u wp=2u  $ drives one unit only
xsbn_cm bn vcm tn tnb avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xsbn_ts bn vrefp tp tpb avdd vss tgate wn=1u wp=2u  $ crossed reference adds Cwp x 1.0 V
xcwpn jn bn cap_cmim w=9.075u l=9.075u  $ Cwp = Cs/4 sets the 0.25 FS working-point range and test step

* n side, offset storage
xsjn_cm jn vcm p1 p1b avdd vss tgate wn=0.5u wp=0.5u  $ minimum, its channel charge mismatch lands on the summing node; tau near 12 ns on 1.7 pF, seven in phi1
xcstn1 jn gn cap_cmim w=9.075u l=9.075u  $ Cst 1 pF as eight units keeps its kT/C near 10 uV in band at 85 C; top plate on the summing node, so the gate takes the bottom plate
xcstn2 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn3 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn4 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn5 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn6 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn7 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching
xcstn8 jn gn cap_cmim w=9.075u l=9.075u $ unit of Cst, separate for matching

* n side, integration
xsjn_s jn sn p2 p2b avdd vss tgate wn=2u wp=0.5u  $ 1.7 kohm near vcm, about 2 ns with Ci; PMOS minimum, near vcm it adds charge but little conductance
xcin1 sn outn cap_cmim w=9.075u l=9.075u  $ Ci 1 pF as eight units, gain Cs/Ci = 0.5
xcin2 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin3 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin4 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin5 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin6 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin7 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching
xcin8 sn outn cap_cmim w=9.075u l=9.075u $ unit of Ci, separate for matching

* n side, output hold
xshn_g hn gn p1 p1b avdd vss tgate wn=0.5u wp=0.5u  $ minimum, its charge lands on the gate; 6.5 to 7 kohm keeps the phi1 margin above 70 deg
xshn_cm hn vcm p2 p2b avdd vss tgate wn=1u wp=2u  $ small, only resets a plate to vcm
xchn1 hn outn cap_cmim w=9.075u l=9.075u  $ Ch 500 fF keeps the OTA in feedback through phi1
xchn2 hn outn cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching
xchn3 hn outn cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching
xchn4 hn outn cap_cmim w=9.075u l=9.075u $ unit of Ch, separate for matching
.ends int1_core
