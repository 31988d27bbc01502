SEIRO heat per one-bit for the model, switch drivers and heat DAC into the bench pixel
.include ../ip/swdrv.spice
.include ../ip/heatdac.spice
.include ../ip/bias.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vhvdd hvdd 0 {vdd}
iibias 0 ibias 10u
xbias ibias ib1 ib2 ib3 avdd 0 bias
rib1 ib1 0 100k
rib2 ib2 0 100k

* phases and carrier as on the loop bench, 1 ns edges through 50 ohm
vphi1_s phi1_s 0 pulse(0 {vdd} 0 1n 1n 89n 200n)
rphi1 phi1_s phi1 50
vphi1d_s phi1d_s 0 pulse(0 {vdd} 0 1n 1n 93n 200n)
rphi1d phi1d_s phi1d 50
vphi2_s phi2_s 0 pulse(0 {vdd} 100n 1n 1n 89n 200n)
rphi2 phi2_s phi2 50
vphi2d_s phi2d_s 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
rphi2d phi2d_s phi2d 50
vcarrier_s carrier_s 0 pulse(0 {vdd} 100n 1n 1n 44n 200n)
rcarrier carrier_s carrier 50

* every clock a one-bit; the model bench sets the word and R_B of the pixel's working point
.param word = 15 rpix = 100k
vy y_s 0 {vdd}
ry y_s y 50
vw0 w0 0 {vdd * (word - 2 * floor(word / 2))}
vw1 w1 0 {vdd * (floor(word / 2) - 2 * floor(word / 4))}
vw2 w2 0 {vdd * (floor(word / 4) - 2 * floor(word / 8))}
vw3 w3 0 {vdd * (floor(word / 8) - 2 * floor(word / 16))}
xdrv phi1 phi1d phi2 phi2d carrier y 0 p1 p1b p2 p2b p1d p1db
+ rp rpb rn rnb tp tpb tn tnb dach dacd bs dvdd 0 swdrv
xdac w0 w1 w2 w3 dach dacd ib3 heat hvdd 0 heatdac

* bench pixel: 10 pF coupling, 0.5 pF node, R_B held at rpix
vheat_i heat heat_c 0
ccouple heat_c pix 10p
cpix pix 0 0.5p
rpix pix 0 {rpix}
bjoule joule 0 v = v(pix) * v(pix) / {rpix}

.control
save v(joule) v(heat)
tran 0.1n 2.6u 0 1n
* Ten whole clocks after two to settle. The operating point charges the coupling capacitor to the
* heat pin's idle level, so nothing but the one-bits reaches the pixel.
let energy = -1
let swing_lo = 100
let swing_hi = -100
meas tran energy integ v(joule) from=0.4u to=2.4u
meas tran swing_lo min v(heat) from=0.4u to=2.4u
meas tran swing_hi max v(heat) from=0.4u to=2.4u
if energy > 0
  let heat_fj = energy / 10 * 1e15
  echo "heat_fj = $&heat_fj"
end
let swing = (swing_hi - swing_lo) / 2
echo "heat_swing_v = $&swing"
.endc
.end
