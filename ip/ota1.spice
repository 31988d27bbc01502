* ota1 folded cascode for the first integrator
.subckt ota1 inp inn outp outn cmc vbcm ib avdd vss

* bias
xmb1 ib ib vss vss sg13_hv_nmos w=3u l=2u ng=1 $ 10 uA reference diode and unit of every NMOS mirror, 3/2 runs the sinks near 0.38 V of overdrive for less gm
xmb2 vbcm ib vss vss sg13_hv_nmos w=1.5u l=2u ng=1 $ 5 uA into the vbcm replica, half a unit to save current
xmb3 vbcm vbcm avdd avdd sg13_hv_pmos w=3u l=1u ng=1 $ replica of xm3 at 1/30 of its width and current
xmb4 vbpc ib vss vss sg13_hv_nmos w=1.5u l=2u ng=1 $ 5 uA into the PMOS cascode bias
xmb5 vbpc vbpc avdd avdd sg13_hv_pmos w=3u l=2u ng=1 $ 3/2 keeps vbpc high enough for the top swing at 85 C and 3.0 V, 2.5/2 left 0.80 V of swing there
xmb6 vbnc vbcm avdd avdd sg13_hv_pmos w=3u l=1u ng=1 $ 5 uA mirrored from the replica
xmb7 vbnc vbnc vss vss sg13_hv_nmos w=0.6u l=2u ng=1 $ 0.6/2 leaves 0.27 V across xm9 cold and 0.39 V hot, the sinks at the edge of saturation cold

* input pair and tail
xm0 tail ib vss vss sg13_hv_nmos w=45u l=2u ng=6 $ 150 uA, 15 units, for 40 V/us into the real load at ss_cold
xm1 foldn inp tail vss sg13_hv_nmos w=60u l=0.5u ng=4 $ 75 uA at gm/Id near 14, wider gave little because its gate loads Cst
xm2 foldp inn tail vss sg13_hv_nmos w=60u l=0.5u ng=4 $ 75 uA, matched to xm1

* folding sources, controlled by cmc
xm3 foldn cmc avdd avdd sg13_hv_pmos w=90u l=1u ng=6 $ 150 uA near 0.3 V of overdrive, gm/Id 5 against 7 at 72/0.5, the largest noise source
xm4 foldp cmc avdd avdd sg13_hv_pmos w=90u l=1u ng=6 $ 150 uA, matched to xm3

* cascodes
xm5 outn vbpc foldn avdd sg13_hv_pmos w=96u l=0.8u ng=6 $ 75 uA, wide to leave xm3 its headroom at the top of the swing
xm6 outp vbpc foldp avdd sg13_hv_pmos w=96u l=0.8u ng=6 $ 75 uA, matched to xm5
xm7 outn vbnc sinkn vss sg13_hv_nmos w=90u l=1u ng=6 $ 75 uA, low overdrive so the sinks can take more
xm8 outp vbnc sinkp vss sg13_hv_nmos w=90u l=1u ng=6 $ 75 uA, matched to xm7
xm9 sinkn ib vss vss sg13_hv_nmos w=22.5u l=2u ng=4 $ 75 uA, 7.5 units, half the tail so both edges slew alike
xm10 sinkp ib vss vss sg13_hv_nmos w=22.5u l=2u ng=4 $ 75 uA, matched to xm9
.ends ota1
