SEIRO loop run {name}
.include {header}
.include {netlist}
.include {root}/ip/int1.spice
.include {root}/ip/int2.spice
.include {root}/ip/seiro.spice

.options {options}

* supplies and references ramp up together from 0 V
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {vdd})
vhvdd hvdd 0 pwl(0 0 {ramp} {vdd})
vcore vdd_core 0 pwl(0 0 {ramp} {vdd_core})
vcm_s vcm_s 0 pwl(0 0 {ramp} {vcm})
rcm vcm_s vcm 10
ccm vcm 0 1n
vrefp_s vrefp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n
iibias 0 ibias pwl(0 0 {ramp} 10u)

* signal and working-point inputs through 1 kohm
vinp_s inp_s 0 pwl(0 0 {ramp} {inp})
rinp inp_s inp 1k
vinn_s inn_s 0 pwl(0 0 {ramp} {inn})
rinn inn_s inn 1k
vwpp_s wpp_s 0 pwl(0 0 {ramp} {wpp})
rwpp wpp_s wpp 1k
vwpn_s wpn_s 0 pwl(0 0 {ramp} {wpn})
rwpn wpn_s wpn 1k

* clocks, 1 ns edges through 50 ohm
vphi1_s phi1_s 0 pulse(0 {vdd} 0 1n 1n 89n 200n)
rphi1 phi1_s phi1 50
vphi1d_s phi1d_s 0 pulse(0 {vdd} 0 1n 1n 93n 200n)
rphi1d phi1d_s phi1d 50
vphi2_s phi2_s 0 pulse(0 {vdd} 100n 1n 1n 89n 200n)
rphi2 phi2_s phi2 50
vphi2d_s phi2d_s 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
rphi2d phi2d_s phi2d 50
vcarrier_s carrier_s 0 0
rcarrier carrier_s carrier 50

* Breakpoints every 0.5 ns from 91.5 to 93 ns, where the comparator decides after phi1 falls.
* Without them the decision was taken in one or two steps of 0.2 to 0.3 ns, Newton now and then
* diverged there to NaN, and every retry of the step restarted from the NaN until the run
* stopped with 'timestep too small'. The node it names (vcm) is only the first unknown in the
* deck's order. This source drives nothing.
vgrid grid 0 pulse(0 1 91.5n 0.5n 0.5n 0.5n 200n)
rgrid grid 0 1meg

{carrier_grid}
* core-domain controls
vword word_s 0 pwl(0 0 {ramp} {vdd_core})
rword0 word_s word0 50
rword1 word_s word1 50
rword2 word_s word2 50
rword3 word_s word3 50
vstep_s step_s 0 {step}
rstep step_s test_step 50
vext_s ext_s 0 {carrier_ext}
rext ext_s carrier_ext 50
cbs_core bs_core 0 20f

* macro
xdut avdd dvdd hvdd vdd_core 0 ibias vcm vrefp vrefn inp inn wpp wpn
+ phi1 phi1d phi2 phi2d carrier carrier_ext word0 word1 word2 word3 test_step bs bs_core heat seiro
cbs bs 0 200f

* bench pixel: 10 pF coupling, 0.5 pF node, R_B 100 kohm at 300 K with TCR -2 %/K
* The thermal node holds the rise above 300 K in volts, G = 5e-8 W/K, C = G x 7 ms.
vheat_i heat heat_c 0
ccouple heat_c pix 10p
cpix pix 0 0.5p
bpix pix 0 i=v(pix)/({rpix}*(1-0.02*v(dtemp)))
bjoule 0 dtemp i=v(pix)*v(pix)/({rpix}*(1-0.02*v(dtemp)))
rtherm dtemp 0 2e7
ctherm dtemp 0 3.5e-10

.save v(bs) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vcm) v(pix) v(dtemp) v(heat)
+ v(xdut.tp) i(vavdd) i(vdvdd) i(vhvdd) i(vcore) i(vheat_i) v(avdd) v(dvdd) v(hvdd) v(vdd_core)
.tran 1n {tstop} 0 {max_step} uic

* The run pauses at every mark, which prints the time reached to the log for the bench to follow.
* A resume takes a different first step after the mark than an unbroken run, so the time points
* from there on are not those of a run without marks. A resume after an aborted run starts the
* transient again from zero, so the loop ends as soon as a mark is not reached, and the bench
* makes the run again with its own options.
.control
let mark = {every}
stop when time > $&mark
run
while mark lt {tstop}
  let reached = time[length(time) - 1]
  if reached lt mark
    break
  end
  let mark = mark + {every}
  delete all
  stop when time > $&mark
  resume
end
write run.raw
.endc
.end
