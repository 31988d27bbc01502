* cmfb switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss

* sense capacitors, always across output and cmc
xcc1 outp cmc cap_cmim w=9.075u l=9.075u $ one unit, Cs/(Cs+Cc) = 0.5 per clock
xcc2 outn cmc cap_cmim w=9.075u l=9.075u $ one unit

* refresh capacitors, charged to vcm - vbcm in p1 and laid across the sense pair in p2
xcs1 topp bot cap_cmim w=9.075u l=9.075u $ one unit, the smallest the kit offers
xcs2 topn bot cap_cmim w=9.075u l=9.075u $ one unit

* p1 switches
xn1 topp p1 vcm vss sg13_hv_nmos w=1u l=0.5u ng=1 $ minimum practical, loads only 125 fF
xp1 topp p1b vcm avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ same gate area as the NMOS so their charge injection cancels near vcm
xn2 topn p1 vcm vss sg13_hv_nmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xp2 topn p1b vcm avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xn3 bot p1 vbcm vss sg13_hv_nmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xp3 bot p1b vbcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ small, near vdd it injects far more charge than the NMOS

* p2 switches
xn4 topp p2 outp vss sg13_hv_nmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xp4 topp p2b outp avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xn5 topn p2 outn vss sg13_hv_nmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xp5 topn p2b outn avdd sg13_hv_pmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xn6 bot p2 cmc vss sg13_hv_nmos w=1u l=0.5u ng=1 $ as the matching switch on the other side
xp6 bot p2b cmc avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ small, its charge lands on cmc when p2 ends

* wiring
cw_bot bot 0 5f
cw_topp topp 0 5f
cw_topn topn 0 5f
.ends cmfb
