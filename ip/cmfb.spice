* cmfb switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm vbcm p1 p1b p2 p2b avdd vss

* sense capacitors, always across output and cmc
xcc1 outp cmc cap_cmim w=9.075u l=9.075u $ one unit, Cs/(Cs+Cc) = 0.5 per clock
xcc2 outn cmc cap_cmim w=9.075u l=9.075u $ one unit

* refresh capacitors, charged to vcm - vbcm in p1 and laid across the sense pair in p2
xcs1 topp bot cap_cmim w=9.075u l=9.075u $ one unit, the smallest the kit offers
xcs2 topn bot cap_cmim w=9.075u l=9.075u $ one unit

* p1 switches
xs1 topp vcm p1 p1b avdd vss tgate wn=1u wp=1u lengthn=0.5u lengthp=0.5u $ equal gate areas, so their charge cancels near vcm
xs2 topn vcm p1 p1b avdd vss tgate wn=1u wp=1u lengthn=0.5u lengthp=0.5u $ as the matching switch on the other side
xs3 bot vbcm p1 p1b avdd vss tgate wn=1u wp=0.5u lengthn=0.5u lengthp=0.5u $ small PMOS, near vdd it injects far more charge than the NMOS

* p2 switches
xs4 topp outp p2 p2b avdd vss tgate wn=1u wp=1u lengthn=0.5u lengthp=0.5u $ as the matching switch on the other side
xs5 topn outn p2 p2b avdd vss tgate wn=1u wp=1u lengthn=0.5u lengthp=0.5u $ as the matching switch on the other side
xs6 bot cmc p2 p2b avdd vss tgate wn=1u wp=0.5u lengthn=0.5u lengthp=0.5u $ small PMOS, its charge lands on cmc when p2 ends
.ends cmfb
