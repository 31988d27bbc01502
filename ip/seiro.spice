* SEIRO top level

.subckt seiro avdd dvdd hvdd vdd_core vss ibias vcm vrefp vrefn inp inn wpp wpn
+ phi1 phi1d phi2 phi2d carrier carrier_ext word0 word1 word2 word3 test_step bs bs_core heat

* bias
xbias ibias ib1 ib2 ib3 ib4 avdd vss bias

* loop filter
xint1 inp inn wpp wpn vrefp vrefn vcm o1p o1n ib1 p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb avdd vss int1
xint2 o1p o1n vrefp vrefn vcm o2p o2n ib2 p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb avdd vss int2

* quantizer and switch drivers
xcmp o2p o2n p1b y yb dvdd vss comparator
xdrv phi1 phi1d phi2 phi2d carsel y ts p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb dach dacd bs dvdd vss swdrv

* core-domain crossings
xup0 word0 w0 w0b vdd_core avdd vss lvlup
xup1 word1 w1 w1b vdd_core avdd vss lvlup
xup2 word2 w2 w2b vdd_core avdd vss lvlup
xup3 word3 w3 w3b vdd_core avdd vss lvlup
xupts test_step ts tsb vdd_core dvdd vss lvlup
xupce carrier_ext ce ceb vdd_core dvdd vss lvlup
xdn bs bs_core vdd_core vss lvldn

* heat feedback
xosc p2 p2b carrier ce ib4 carsel dvdd vss carosc
xdac w0 w1 w2 w3 dach dacd ib3 heat hvdd vss heatdac

* wire estimates
cw_o1p o1p 0 30f
cw_o1n o1n 0 30f
cw_o2p o2p 0 20f
cw_o2n o2n 0 20f
cw_y y 0 10f
cw_bs bs 0 20f
cw_heat heat 0 40f
cw_carsel carsel 0 15f

* Lines between the drawn leaves, which no extraction holds until the top level is drawn. The
* values are the estimates that the leaves' schematics carried before they were drawn.
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p2 p2 0 20f
cw_p2b p2b 0 20f
cw_p1d p1d 0 10f
cw_p1db p1db 0 10f
cw_rp rp 0 10f
cw_rpb rpb 0 10f
cw_rn rn 0 10f
cw_rnb rnb 0 10f
cw_tp tp 0 10f
cw_tpb tpb 0 10f
cw_tn tn 0 10f
cw_tnb tnb 0 10f
cw_dach dach 0 15f
cw_dacd dacd 0 15f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f
cw_ib3 ib3 0 20f
cw_ib4 ib4 0 10f
cw_w0 w0 0 5f
cw_w1 w1 0 5f
cw_w2 w2 0 5f
cw_w3 w3 0 5f
cw_ts ts 0 5f
cw_ce ce 0 5f
cw_bs_core bs_core 0 5f
.ends seiro
