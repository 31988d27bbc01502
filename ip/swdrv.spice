* Switch drivers, reference and DAC selects, test step retiming

.subckt swdrv phi1 phi1d phi2 phi2d carrier y tsin p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb dach dacd bs dvdd vss

* phi1 buffers
* The complement is driven straight from the pin and the true phase from the complement,
* so every phase switches off at most one stage after its complement.
xm1 p1b phi1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 16 PMOS gates plus comparator clock, about 230 fF
xm2 p1b phi1 dvdd dvdd sg13_hv_pmos w=6u l=0.4u ng=1 $ twice the NMOS for equal edges
xm3 p1 p1b vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 16 NMOS gates, about 120 fF
xm4 p1 p1b dvdd dvdd sg13_hv_pmos w=3u l=0.4u ng=1 $ twice the NMOS width for equal edges

* phi2 buffers
xm5 p2b phi2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 14 PMOS gates, about 190 fF
xm6 p2b phi2 dvdd dvdd sg13_hv_pmos w=6u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm7 p2 p2b vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 14 NMOS gates, about 100 fF
xm8 p2 p2b dvdd dvdd sg13_hv_pmos w=3u l=0.4u ng=1 $ twice the NMOS width for equal edges

* delayed phase buffers
* Only phi1d is buffered. The reference selects take phi2d straight from the pin.
xm9 p1db phi1d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 6 PMOS gates, about 80 fF
xm10 p1db phi1d dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm11 p1d p1db vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 6 NMOS gates, about 45 fF
xm12 p1d p1db dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges

* decision copies
xm17 yn y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ small, y comes from the comparator latch
xm18 yn y dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm19 bs yn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ 200 fF pin load in about 1 ns
xm20 bs yn dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 $ twice the NMOS width for equal edges

* reference selects, y and phi2d
xm21 rpb y nrp vss sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair for 4 PMOS gates, about 60 fF
xm22 nrp phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm23 rpb y dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND pull-up, one gate each
xm24 rpb phi2d dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND pull-up, one gate each
xm25 rp rpb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 4 NMOS gates, about 35 fF
xm26 rp rpb dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges

* reference selects, not y and phi2d
xm27 rnb yn nrn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ as rpb
xm28 nrn phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm29 rnb yn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND pull-up, one gate each
xm30 rnb phi2d dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ NAND pull-up, one gate each
xm31 rn rnb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as rp
xm32 rn rnb dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal edges

* test step latch, transparent while phi1 is high
xm33 tsin p1 tsl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, static input
xm34 tsin p1b tsl dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum, static input
xm35 tsn tsl vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives two gates
xm36 tsn tsl dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm37 ts tsn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, drives two gates
xm38 ts tsn dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm39 ts p1b tsl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hold path, on while phi1 is low
xm40 ts p1 tsl dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ hold path, minimum

* working point selects, ts and phi2d
xm41 tpb ts ntp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 2 PMOS gates, about 35 fF
xm42 ntp phi2d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm43 tpb ts dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up, one gate each
xm44 tpb phi2d dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up, one gate each
xm45 tp tpb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ 2 NMOS gates, about 20 fF
xm46 tp tpb dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges

* working point selects, not ts and phi2d
xm47 tnb tsn ntn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as tpb
xm48 ntn phi2d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm49 tnb tsn dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up, one gate each
xm50 tnb phi2d dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up, one gate each
xm51 tn tnb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tp
xm52 tn tnb dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges

* heat DAC steering, NAND3 of y, phi2 and the carrier or its complement
xm53 cb carrier vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, one gate load
xm54 cb carrier dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
xm55 dach y nh1 vss sg13_hv_nmos w=3u l=0.45u ng=1 $ stack of three for 15 NMOS gates, about 100 fF
xm56 nh1 phi2 nh2 vss sg13_hv_nmos w=3u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm57 nh2 cb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm58 dach y dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ parallel pull-ups, one is enough for the edge
xm59 dach phi2 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ sized with its stage
xm60 dach cb dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ sized with its stage
xm61 dacd y nd1 vss sg13_hv_nmos w=3u l=0.45u ng=1 $ as dach
xm62 nd1 phi2 nd2 vss sg13_hv_nmos w=3u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm63 nd2 carrier vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ series device of the NAND stack, same width as its partner
xm64 dacd y dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ sized with its stage
xm65 dacd phi2 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ sized with its stage
xm66 dacd carrier dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 $ sized with its stage
.ends swdrv
