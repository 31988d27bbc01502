* On-chip heat carrier, one ramp per phi2 window, and the carrier mode select

.subckt carosc p2 p2b carrier mode ramp out dvdd vss

* ramp
* The bias output charges one unit from the rise of phi2. While phi2 is low, or while the
* carrier comes from the pin, the ramp is held at vss.
xc ramp vss cap_cmim w=9.075u l=9.075u $ one 125 fF unit, and with about 30 fF of devices and wiring 5 uA trips it 46 ns after phi2 at tt
xm1 ramp p2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ reset, empties 3 V from the unit in about 1 ns
xm2 ramp mq vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds the ramp in pin mode, only against 5 uA

* threshold
* The first inverter trips near 0.45 dvdd, and its long devices limit the crowbar current
* while the ramp passes slowly. After the trip the ramp runs on to the bias output's limit.
* A feedback device that pulled it to dvdd cost a 20-clock loop run 14 % more CPU.
xm3 n1 ramp vss vss sg13_hv_nmos w=0.5u l=1u ng=1 $ about 15 uA at the threshold
xm4 n1 ramp dvdd dvdd sg13_hv_pmos w=1.1u l=1u ng=1 $ about twice the NMOS, centres the high half over the corners and crossings
xm5 n2 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, one gate load
xm6 n2 n1 dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm7 osc n2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ drives swdrv's carrier gates through the select, about 30 fF
xm8 osc n2 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges

* mode latch, transparent while phi2 is low
xm9 mode p2b ml vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, static input
xm10 mode p2 ml dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum, static input
xm11 mlb ml vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives three gates
xm12 mlb ml dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm13 mq mlb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives four gates
xm14 mq mlb dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm15 mq p2 ml vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hold path, on while phi2 is high
xm16 mq p2b ml dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ hold path, minimum

* select, the pin's carrier while mq is high
xm17 carrier mq out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ pass gate, about 1 kohm into 30 fF
xm18 carrier mlb out dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width
xm19 osc mlb out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xm17
xm20 osc mq out dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ as xm18

.ends carosc
