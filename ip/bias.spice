* bias
.subckt bias ibias ib1 ib2 ib3 ib4 avdd vss

* input mirror
* The pg leg runs at half the input current, from one unit against the input's two. A
* narrower device in place of the unit set it 4 % low at tt.
xmn0a ibias ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ 5 uA each, 32 um2 a unit for matching
xmn0b ibias ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ second unit of the input diode
xmn1 pg ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ one unit, 5 uA, keeps the block inside 50 uA

* output mirror
xmp0 pg pg avdd avdd sg13_hv_pmos w=6u l=8u ng=1 $ 5 uA at Vsg near 1.4 V, leaves 1.4 V of Vsd at 3.0 V
xmp1 ib1 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ ota1, L = 8u holds the current within 1% over the load range
xmp2 ib2 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ ota2
xmp3 ib3 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ heat DAC
xmp4 ib4 pg avdd avdd sg13_hv_pmos w=6u l=8u ng=1 $ carosc ramp, 5 uA, saturated past the ramp's trip at 3.0 V

.ends bias
