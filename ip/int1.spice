* SEIRO first integrator: the core joined to its OTA and common-mode loop

.subckt int1 inp inn wpp wpn vrefp vrefn vcm outp outn ib p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb avdd vss

xcore inp inn wpp wpn vrefp vrefn vcm gp gn outp outn p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb avdd vss int1_core

* amplifier and common-mode loop
xota gn gp outp outn cmc vbcm ib avdd vss ota1
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss cmfb

* wires between core and amplifier, estimates
cw_gp gp 0 10f
cw_gn gn 0 10f
cw_outp outp 0 25f
cw_outn outn 0 25f
.ends int1
