* StrongARM comparator with NAND SR latch

.subckt comparator inp inn clk y yb dvdd vss

* StrongARM latch
xm1 tail clk vss vss sg13_hv_nmos w=1u l=1u ng=1 $ long tail limits the current, so the pair integrates longer before regeneration
xm2 xp inp tail vss sg13_hv_nmos w=8u l=1u ng=1 $ 8 um2 for about 3.5 mV pair offset sigma
xm3 xn inn tail vss sg13_hv_nmos w=8u l=1u ng=1 $ matched to xm2
xm4 sn rn xp vss sg13_hv_nmos w=2u l=1u ng=1 $ L for matching, regeneration has time to spare
xm5 rn sn xn vss sg13_hv_nmos w=2u l=1u ng=1 $ matched to xm4
xm6 sn rn dvdd dvdd sg13_hv_pmos w=2u l=1u ng=1 $ L for matching
xm7 rn sn dvdd dvdd sg13_hv_pmos w=2u l=1u ng=1 $ matched to xm6

* reset while clk is low
* The pair drains are reset as well as the outputs. Otherwise the drain left low by the last
* decision recharges slowly through its latch NMOS and shows up as tens of mV of hysteresis.
xm8 sn clk dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum L, 90 ns to reset
xm9 rn clk dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ matched to its partner on the other side
xm10 xp clk dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ matched to its partner on the other side
xm11 xn clk dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ matched to its partner on the other side

* SR latch, active-low set and reset
* sn and rn drive the bottom NMOS of each stack, so both see the same channel capacitance
* whatever y holds. The PMOS inputs still load them differently (saturated or linear), which
* biases the next decision towards a toggle, so those are kept at the minimum width.
xm12 y sn dvdd dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum width, see above
xm13 y yb dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ about 35 fF of swdrv gates on y
xm14 y yb ny vss sg13_hv_nmos w=1u l=0.45u ng=1 $ matched to its partner on the other side
xm15 ny sn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ matched to its partner on the other side
xm16 yb rn dvdd dvdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum width, as xm12
xm17 yb y dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 $ matched to its partner on the other side
xm18 yb y nyb vss sg13_hv_nmos w=1u l=0.45u ng=1 $ matched to its partner on the other side
xm19 nyb rn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ matched to its partner on the other side
.ends comparator
