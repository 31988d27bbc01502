* bias
.subckt bias ibias ib1 ib2 ib3 avdd vss

* input mirror
xmn0 ibias ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ 10 uA at Vov near 0.45 V, 32 um2 for matching
xmn1 pg ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ matched to xmn0

* output mirror
xmp0 pg pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ 10 uA at Vsg near 1.4 V, leaves 1.4 V of Vsd at 3.0 V
xmp1 ib1 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ ota1, L = 8u holds the current within 1% over the load range
xmp2 ib2 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ ota2
xmp3 ib3 pg avdd avdd sg13_hv_pmos w=12u l=8u ng=1 $ heat DAC

cw_pg pg vss 15f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f

.ends bias
