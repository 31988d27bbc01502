* Level shifter, core domain up to the 3.3 V domain

.subckt lvlup in out outb vdd_core vdd vss

* input complement in the core domain
xm1 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum L, one gate load
xm2 inb in vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u ng=1 $ wide, only 0.4 V of overdrive at 1.08 V and -40 C

* cross-coupled stage
* The pull-downs see only vdd_core on their gates, so they are made about 20 times
* stronger than the long pull-ups they must overcome at ss, 1.08 V and -40 C.
xm3 outb in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ about 150 uA at 1.08 V gate drive, ss, -40 C
xm4 out inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ matched to xm3
xm5 outb out vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 $ weak pull-up, long L
xm6 out outb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 $ matched to xm5
.ends lvlup
