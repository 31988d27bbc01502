* Complementary switch shared by the integrators and the common-mode feedback

.subckt tgate a b on onb avdd vss wn=2u wp=4u lengthn=0.45u lengthp=0.45u
xn a on b vss sg13_hv_nmos w={wn} l={lengthn} $ size set by each instance, matched to its partner on the other side
xp a onb b avdd sg13_hv_pmos w={wp} l={lengthp} $ size set by each instance, matched to its partner on the other side
.ends tgate
