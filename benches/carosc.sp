on-chip carrier: heat DAC into the bench pixel with the bench carrier and with carosc, and mode changes inside a window
.include ../ip/bias.spice
.include ../ip/carosc.spice
.include ../ip/lvlup.spice
.include ../ip/heatdac.spice

.csparam vdd={vdd}

* supplies
vdvdd dvdd 0 {vdd}
vhvdd hvdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
vload load 0 0.8

* phi2 as in the loop deck, windows from 100 ns every 200 ns, its buffered copies as swdrv
* drives them, and the bit, 1 0 1 then ones
vphi2_s phi2_s 0 pulse(0 {vdd} 100n 1n 1n 89n 200n)
rphi2 phi2_s phi2 50
bp2 p2 0 v = v(phi2)
bp2b p2b 0 v = {vdd} - v(phi2)
vy y 0 pwl(0 {vdd} 290n {vdd} 291n 0 490n 0 491n {vdd})

* bench carriers
* The toggled copy gets a 25 ns carrier, because the two modes must differ where its mode pin
* moves (35 ns into the window). With 45 ns on both sides a cut window would look whole.
vbench bench 0 pulse(0 {vdd} 100n 1n 1n 44n 200n)
vshort short 0 pulse(0 {vdd} 100n 1n 1n 24n 200n)

* bench carrier through the select
iref_a 0 ibias_a dc 10u
xbias_a ibias_a load load ib_a ramp_a dvdd 0 bias
xosc_a p2 p2b bench dvdd ramp_a carrier_a dvdd 0 carosc
ccarrier_a carrier_a 0 25f

* carosc's own carrier
iref_b 0 ibias_b dc 10u
xbias_b ibias_b load load ib_b ramp_b dvdd 0 bias
xosc_b p2 p2b bench 0 ramp_b carrier_b dvdd 0 carosc
ccarrier_b carrier_b 0 25f

* mode pin toggled 35 ns into the second window and again into the fourth
vmode_c mode_pin 0 pwl(0 0 335n 0 336n {vdd_core} 735n {vdd_core} 736n 0)
rmode_c mode_pin mode_in 50
xup_c mode_in mode_c mode_cb vdd_core dvdd 0 lvlup
iref_c 0 ibias_c dc 10u
xbias_c ibias_c load load load ramp_c dvdd 0 bias
xosc_c p2 p2b short mode_c ramp_c carrier_c dvdd 0 carosc
ccarrier_c carrier_c 0 25f

* steering gates as the switch drivers form them, and the DAC at full scale into the bench pixel
bdach_a dachs_a 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (1 - v(carrier_a) / {vdd}))
bdacd_a dacds_a 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (v(carrier_a) / {vdd}))
rdach_a dachs_a dach_a 50
rdacd_a dacds_a dacd_a 50
xdac_a hvdd hvdd hvdd hvdd dach_a dacd_a ib_a heat_a hvdd 0 heatdac
vcouple_a heat_a couple_a 0
cc_a couple_a pix_a 10p
cpix_a pix_a 0 0.5p
rpix_a pix_a 0 100k
bpower_a power_a 0 v = v(pix_a) * v(pix_a) / 100k

bdach_b dachs_b 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (1 - v(carrier_b) / {vdd}))
bdacd_b dacds_b 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (v(carrier_b) / {vdd}))
rdach_b dachs_b dach_b 50
rdacd_b dacds_b dacd_b 50
xdac_b hvdd hvdd hvdd hvdd dach_b dacd_b ib_b heat_b hvdd 0 heatdac
vcouple_b heat_b couple_b 0
cc_b couple_b pix_b 10p
cpix_b pix_b 0 0.5p
rpix_b pix_b 0 100k
bpower_b power_b 0 v = v(pix_b) * v(pix_b) / 100k

.save v(phi2) v(bench) v(short) v(mode_pin) v(carrier_a) v(carrier_b) v(carrier_c) v(power_a) v(power_b)
.tran 0.1n 1.2u 0 1n

.control
run
write carosc.raw v(phi2) v(bench) v(short) v(mode_pin) v(carrier_a) v(carrier_b) v(carrier_c)

* first one-bit from rest with its tail, as in the dac_tran bench
let energy_a = 1e99
let energy_b = 1e99
meas tran energy_a integ v(power_a) from=95n to=295n
meas tran energy_b integ v(power_b) from=95n to=295n
if (energy_a > 1e-14) & (energy_a < 1e-9) & (energy_b > 1e-14) & (energy_b < 1e-9)
  let bench_fj = energy_a * 1e15
  let internal_fj = energy_b * 1e15
  let ratio = energy_b / energy_a
  echo "energy_bench_fj = $&bench_fj"
  echo "energy_internal_fj = $&internal_fj"
  echo "energy_ratio = $&ratio"
else
  echo "carosc bench failed: no energy measure"
end
.endc

.end
