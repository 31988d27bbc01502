heat DAC into the bench pixel, bits 1 0 1
.include ../ip/heatdac.spice
.include ../ip/bias.spice
.include ../ip/carosc.spice

* supplies and reference
vhvdd hvdd 0 {vdd}
iref 0 ib dc 10u

* word, full scale unless set, and R_B of the bench pixel
.param word = 15 rpix = 100k
vw0 w0s 0 {vdd * (word - 2 * floor(word / 2))}
vw1 w1s 0 {vdd * (floor(word / 2) - 2 * floor(word / 4))}
vw2 w2s 0 {vdd * (floor(word / 4) - 2 * floor(word / 8))}
vw3 w3s 0 {vdd * (floor(word / 8) - 2 * floor(word / 16))}
rw0 w0s w0 1k
rw1 w1s w1 1k
rw2 w2s w2 1k
rw3 w3s w3 1k
vwordlevel wordlevel 0 {word}

* phases and bit
vphi2 phi2 0 pulse(0 {vdd} 99.5n 1n 1n 89n 200n)
vy y 0 pwl(0 {vdd} 289.5n {vdd} 290.5n 0 489.5n 0 490.5n {vdd})

* carrier, carosc's own on its bias copy, or the ideal 45 ns pulse with internal = 0
.param internal = 1
vpulse pulse 0 pulse(0 {vdd} 99.5n 1n 1n 44n 200n)
iosc 0 ibosc dc 10u
vload load 0 0.8
xbias ibosc load load load ramp hvdd 0 bias
bp2b p2b 0 v = {vdd} - v(phi2)
xosc phi2 p2b pulse 0 ramp oscout hvdd 0 carosc
coscout oscout 0 25f
bcarrier carrier 0 v = {internal} * v(oscout) + (1 - {internal}) * v(pulse)

* steering gates as the switch drivers form them
bdach dachs 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (1 - v(carrier) / {vdd}))
bdacd dacds 0 v = {vdd} * (1 - (v(y) / {vdd}) * (v(phi2) / {vdd}) * (v(carrier) / {vdd}))
rdach dachs dach 50
rdacd dacds dacd 50

xdut w0 w1 w2 w3 dach dacd ib heat hvdd 0 heatdac

* bench pixel
vcouple heat couple 0
cc couple pix 10p
cpix pix 0 0.5p
rpix pix 0 {rpix}
bpower power 0 v = v(pix) * v(pix) / {rpix}

.save v(pix) v(power) i(vcouple) v(wordlevel)
.tran 0.1n 700n

.control
run
* First one-bit, from rest, with its tail up to the next clock. In a run of ones the pixel node relaxes from
* the earlier bits through 100 kohm, and that charge would be counted against the later bits. An ideal +/-0.8 V
* doublet through 10 kohm gives about 10 fC in this window, because the pixel node droops during each half.
let charge = 1e99
let energy = 1e99
meas tran charge integ i(vcouple) from=95n to=295n
meas tran energy integ v(power) from=95n to=295n
* A dead or shorted heat pin would read as a perfect zero charge, so the energy must show a real swing,
* a few percent or more of the word's share of full scale.
let words = v(wordlevel)[0]
if (abs(charge) < 1e-9) & (energy > 1e-14 * words * words / 225) & (energy < 1e-9)
  let chargefc = charge * 1e15
  let energyfj = energy * 1e15
  echo "dac_charge_fc = $&chargefc"
  echo "dac_energy_fj = $&energyfj"
else
  echo "dac_tran bench failed: no measure"
end
.endc

.end
