* Level shifter, 3.3 V domain down to the core domain

.subckt lvldn in out vdd_core vss

* Both inverters run from vdd_core. The thick-oxide input stage takes the full 3.3 V
* swing on its gates, and its PMOS stays off with the gate above vdd_core.
xm1 inn in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum L, fast fall
xm2 inn in vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u ng=1 $ wide, low overdrive at 1.08 V
xm3 out inn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ core logic load about 20 fF
xm4 out inn vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u ng=1 $ wide, low overdrive at 1.08 V
.ends lvldn
