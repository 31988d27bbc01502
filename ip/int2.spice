* SEIRO second integrator: the core joined to its OTA and common-mode loop

.subckt int2 inp inn vrefp vrefn vcm outp outn ib p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd vss

xcore inp inn vrefp vrefn vcm sp sn outp outn p1 p1b p2 p2b p1d p1db rp rpb rn rnb avdd vss int2_core

* amplifier and common-mode loop
xota sn sp outp outn cmc vbcm ib avdd vss ota2
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss cmfb

* wires between core and amplifier, estimates
cw_outp outp 0 25f
cw_outn outn 0 25f
cw_sp sp 0 10f
cw_sn sn 0 10f
cw_cmc cmc 0 10f
.ends int2
