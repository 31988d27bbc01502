heat DAC static linearity, 16 codes in each steering state
.include ../ip/heatdac.spice

* supplies and reference
vhvdd hvdd 0 {vdd}
iref 0 ib dc 10u

* code and steering state, swept together
* state 0 steers to the heat load, 1 to the dummy load, 2 is the idle split
vcode code 0 0
vstate state 0 0
bw0 w0s 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bw1 w1s 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bw2 w2s 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bw3 w3s 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bdach dachs 0 v = {vdd} * (v(state) < 0.5 ? 1 : (v(state) > 1.5 ? 1 : 0))
bdacd dacds 0 v = {vdd} * (v(state) > 0.5 ? 1 : 0)
rw0 w0s w0 1k
rw1 w1s w1 1k
rw2 w2s w2 1k
rw3 w3s w3 1k
rdach dachs dach 50
rdacd dacds dacd 50

xdut w0 w1 w2 w3 dach dacd ib heat hvdd 0 heatdac
* coupling capacitor of the bench pixel, open at DC
cc heat pix 10p
rpix pix 0 100k

.save v(heat) v(hvdd) v(xdut.dummy) i(vhvdd)

.control
dc vcode 0 15 1 vstate 0 2 1
let npoints = length(v(heat))
if npoints = 48
  let supply = -i(vhvdd)
  let dropheat = v(hvdd) - v(heat)
  let dropdummy = v(hvdd) - v(xdut.dummy)

  * The active load takes the supply current less the leak through the other load. Each load's resistance is
  * measured at full scale in its own state, so no assumed value enters.
  let rheat = dropheat[15] / supply[15]
  let rdummy = dropdummy[31] / supply[31]
  let iheat = supply[0,15] - dropdummy[0,15] / rdummy
  let idummy = supply[16,31] - dropheat[16,31] / rheat

  let codes = vector(16)
  let stepheat = (iheat[15] - iheat[0]) / 15
  let stepdummy = (idummy[15] - idummy[0]) / 15
  let dnlheat = (iheat[1,15] - iheat[0,14]) / stepheat - 1
  let dnldummy = (idummy[1,15] - idummy[0,14]) / stepdummy - 1
  let inlheat = (iheat - iheat[0]) / stepheat - codes
  let inldummy = (idummy - idummy[0]) / stepdummy - codes
  let dnl = max(vecmax(abs(dnlheat)), vecmax(abs(dnldummy)))
  let inl = max(vecmax(abs(inlheat)), vecmax(abs(inldummy)))
  let lsb = abs(stepheat) * 1e6
  let fullscale = abs(iheat[15] - iheat[0]) * 1e6
  let idle = abs(v(heat)[47] - (v(heat)[15] + v(heat)[31]) / 2) * 1e3

  * A dead or shorted DAC gives no step to divide by.
  if (lsb > 1) & (abs(stepdummy) > 1e-6)
    echo "dnl_lsb = $&dnl"
    echo "inl_lsb = $&inl"
    echo "lsb_ua = $&lsb"
    echo "fs_ua = $&fullscale"
    echo "idle_mismatch_mv = $&idle"

    * per-code figures for the datasheet plot, signed, in each steering state
    let code = 0
    while code < 16
      let inlh = inlheat[code]
      let inld = inldummy[code]
      echo "inl_heat_lsb_$&code = $&inlh"
      echo "inl_dummy_lsb_$&code = $&inld"
      if code > 0
        let dnlh = dnlheat[code - 1]
        let dnld = dnldummy[code - 1]
        echo "dnl_heat_lsb_$&code = $&dnlh"
        echo "dnl_dummy_lsb_$&code = $&dnld"
      end
      let code = code + 1
    end
  else
    echo "dac bench failed: no usable step"
  end
else
  echo "dac bench failed: sweep incomplete"
end
.endc

.end
