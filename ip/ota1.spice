* ota1 folded cascode for the first integrator
.subckt ota1 inp inn outp outn cmc vbcm ib avdd vss

* bias
xmb1 ib ib vss vss sg13_hv_nmos w=3u l=2u ng=1 $ 10 uA reference diode and unit of every NMOS mirror, 3/2 runs the sinks near 0.38 V of overdrive for less gm
xmb2 vbcm ib vss vss sg13_hv_nmos w=1.5u l=2u ng=1 $ 5 uA into the vbcm replica, half a unit to save current
xmb3 vbcm vbcm avdd avdd sg13_hv_pmos w=3u l=1u ng=1 $ replica of xm3 at 1/42 of its width and current
xmb4 vbpc ib vss vss sg13_hv_nmos w=1.5u l=2u ng=1 $ 5 uA into the PMOS cascode bias
xmb5 vbpc vbpc avdd avdd sg13_hv_pmos w=3u l=2u ng=1 $ 3/2 keeps vbpc high enough for the top swing at 85 C and 3.0 V, 2.5/2 left 0.80 V of swing there
xmb6 vbnc vbcm avdd avdd sg13_hv_pmos w=3u l=1u ng=1 $ 5 uA mirrored from the replica
xmb7 vbnc vbnc vss vss sg13_hv_nmos w=0.6u l=2u ng=1 $ 0.6/2 leaves 0.27 V across xm9 cold and 0.39 V hot, the sinks at the edge of saturation cold

* input pair and tail
xm0 tail ib vss vss sg13_hv_nmos w=72u l=2u ng=8 $ 240 uA, 24 units; above twice the sink current it raises the pair's gm against the folding sources and sinks
xm1 foldn inp tail vss sg13_hv_nmos w=90u l=0.5u ng=6 $ 120 uA at the density of the 75 uA pair it replaced, wider gave little because its gate loads Cst
xm2 foldp inn tail vss sg13_hv_nmos w=90u l=0.5u ng=6 $ 120 uA, matched to xm1

* folding sources, controlled by cmc
xm3 foldn cmc avdd avdd sg13_hv_pmos w=126u l=1u ng=6 $ 210 uA near 0.3 V of overdrive, gm/Id 5 against 7 at 72/0.5, W/I kept at the replica's
xm4 foldp cmc avdd avdd sg13_hv_pmos w=126u l=1u ng=6 $ 210 uA, matched to xm3

* cascodes
xm5 outn vbpc foldn avdd sg13_hv_pmos w=115.2u l=0.8u ng=6 $ 90 uA, wide to leave xm3 its headroom at the top of the swing
xm6 outp vbpc foldp avdd sg13_hv_pmos w=115.2u l=0.8u ng=6 $ 90 uA, matched to xm5
xm7 outn vbnc sinkn vss sg13_hv_nmos w=108u l=1u ng=6 $ 90 uA, low overdrive so the sinks can take more
xm8 outp vbnc sinkp vss sg13_hv_nmos w=108u l=1u ng=6 $ 90 uA, matched to xm7
xm9 sinkn ib vss vss sg13_hv_nmos w=27u l=2u ng=4 $ 90 uA, 9 units, for 40 V/us at ss_cold with the output capacitors
xm10 sinkp ib vss vss sg13_hv_nmos w=27u l=2u ng=4 $ 90 uA, matched to xm9

* output capacitors, antiparallel so each output sees one top and one bottom plate
xco1 outp outn cap_cmim w=12.85u l=12.85u $ 250 fF across the outputs narrows the noise bandwidth, the held noise falls as 1/sqrt(C)
xco2 outn outp cap_cmim w=12.85u l=12.85u $ 250 fF, matched to xco1
.ends ota1
