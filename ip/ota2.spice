* ota2 folded cascode for the second integrator
.subckt ota2 inp inn outp outn cmc vbcm ib avdd vss

* bias
xmb1 ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 $ 10 uA reference diode
xmb2 vbcm ib vss vss sg13_hv_nmos w=2u l=2u ng=1 $ 5 uA into the vbcm replica, half a unit to save current
xmb3 vbcm vbcm avdd avdd sg13_hv_pmos w=3u l=0.5u ng=1 $ replica of xm3 at 1/10 of its width and current
xmb4 vbpc ib vss vss sg13_hv_nmos w=2u l=2u ng=1 $ 5 uA into the PMOS cascode bias
xmb5 vbpc vbpc avdd avdd sg13_hv_pmos w=3u l=2u ng=1 $ 3/2 keeps vbpc high enough for the top swing at 85 C and 3.0 V, 2/2 left 0.31 V across xm3 there
xmb6 vbnc vbcm avdd avdd sg13_hv_pmos w=3u l=0.5u ng=1 $ 5 uA mirrored from the replica
xmb7 vbnc vbnc vss vss sg13_hv_nmos w=0.6u l=2u ng=1 $ 0.6/2 leaves 0.24 V across xm9 cold and 0.35 V hot, 0.5/2 gave 0.39 V hot and cost bottom swing

* input pair and tail
xm0 tail ib vss vss sg13_hv_nmos w=20u l=2u ng=2 $ 50 uA, 5 units
xm1 foldn inp tail vss sg13_hv_nmos w=20u l=0.5u ng=2 $ 25 uA at gm/Id near 15
xm2 foldp inn tail vss sg13_hv_nmos w=20u l=0.5u ng=2 $ 25 uA, matched to xm1

* folding sources, controlled by cmc
xm3 foldn cmc avdd avdd sg13_hv_pmos w=30u l=0.5u ng=3 $ 50 uA, wide for 0.3 V of headroom
xm4 foldp cmc avdd avdd sg13_hv_pmos w=30u l=0.5u ng=3 $ 50 uA, matched to xm3

* cascodes
xm5 outn vbpc foldn avdd sg13_hv_pmos w=20u l=0.5u ng=2 $ 25 uA, short L keeps the folding pole clear of the phi1 crossover
xm6 outp vbpc foldp avdd sg13_hv_pmos w=20u l=0.5u ng=2 $ 25 uA, matched to xm5
xm7 outn vbnc sinkn vss sg13_hv_nmos w=20u l=1u ng=2 $ 25 uA, L for output resistance
xm8 outp vbnc sinkp vss sg13_hv_nmos w=20u l=1u ng=2 $ 25 uA, matched to xm7
xm9 sinkn ib vss vss sg13_hv_nmos w=10u l=2u ng=1 $ 25 uA, 2.5 units
xm10 sinkp ib vss vss sg13_hv_nmos w=10u l=2u ng=1 $ 25 uA, 2.5 units
.ends ota2
