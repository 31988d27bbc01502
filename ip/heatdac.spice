* heatdac
.subckt heatdac w0 w1 w2 w3 dach dacd ib heat hvdd vss

* reference
xmref ib ib vss vss sg13_hv_nmos w=3.75u l=8u ng=1 $ 10 uA at Vov near 0.45 V, 1/1.067 of a unit so that I_LSB is 10.7 uA

* unit cells
* Every unit is its own instance, so each takes its own mismatch draw. 32 um2 at gm/Id near 3 gives about 0.4% sigma,
* which puts the midcode DNL sigma near 0.015 LSB. L = 8u keeps the idle level within 2 mV of the active mean, because
* the unit drains move by 0.3 V between the idle and active states.
xmu0 d0 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 0
xmu1a d1 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 1
xmu1b d1 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 1
xmu2a d2 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 2
xmu2b d2 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 2
xmu2c d2 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 2
xmu2d d2 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 2
xmu3a d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3b d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3c d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3d d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3e d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3f d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3g d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3
xmu3h d3 ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ unit, bit 3

* word switches
* A low bit opens its word switch and its cells stop. Keeping them split between the loads was rejected: with both
* gates at the supply, such a pair conducts from the high load into the low one once the loads differ by more than a
* threshold. The idle level therefore moves with the word, and the coupling capacitor blocks that step.
xmw0 cs w0 d0 vss sg13_hv_nmos w=1u l=0.5u ng=1 $ triode, 11 uA
xmw1 cs w1 d1 vss sg13_hv_nmos w=1u l=0.5u ng=1 $ triode, 21 uA
xmw2 cs w2 d2 vss sg13_hv_nmos w=2u l=0.5u ng=1 $ triode, 43 uA
xmw3 cs w3 d3 vss sg13_hv_nmos w=4u l=0.5u ng=1 $ triode, 85 uA

* steering pair
xmsh heat dach cs vss sg13_hv_nmos w=20u l=2u ng=2 $ idle split set by this pair, 40 um2 for matching
xmsd dummy dacd cs vss sg13_hv_nmos w=20u l=2u ng=2 $ matched to xmsh

* loads
xrh hvdd heat vss rppd w=1u l=38.4u b=0 $ 10 kohm, 0.8 V of swing at 80 uA
xrd hvdd dummy vss rppd w=1u l=38.4u b=0 $ dummy, matched to xrh

.ends heatdac
