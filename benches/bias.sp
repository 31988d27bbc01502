bias distribution, outputs into diode-level loads
.include ../ip/bias.spice

* supply with its current measured
vavdd avdd 0 {vdd}

* reference current with a finite source resistance
iref 0 ibias dc 10u
rref ibias 0 100meg

* loads, swept together over the consumers' diode range
vload load 0 0.8
vl1 ib1 load 0
vl2 ib2 load 0
vl3 ib3 load 0
vl4 ib4 load 0

xdut ibias ib1 ib2 ib3 ib4 avdd 0 bias

.control
dc vload 0.7 1.6 0.1
if length(v(load)) = 10
  let ib1 = i(vl1) * 1e6
  let ib2 = i(vl2) * 1e6
  let ib3 = i(vl3) * 1e6
  let ib4 = i(vl4) * 1e6
  let total = -i(vavdd) * 1e6

  * point 1 is the 0.8 V load
  let ib1nom = ib1[1]
  let ib2nom = ib2[1]
  let ib3nom = ib3[1]
  let ib4nom = ib4[1]
  let totalnom = total[1]

  * largest change of any output over the load range, against its value at 0.8 V
  let span1 = (vecmax(ib1) - vecmin(ib1)) / ib1nom
  let span2 = (vecmax(ib2) - vecmin(ib2)) / ib2nom
  let span3 = (vecmax(ib3) - vecmin(ib3)) / ib3nom
  let span4 = (vecmax(ib4) - vecmin(ib4)) / ib4nom
  let span = max(max(span1, span2), max(span3, span4)) * 100

  if (ib1nom > 1) & (ib2nom > 1) & (ib3nom > 1) & (ib4nom > 0.5)
    echo "bias_ib1_ua = $&ib1nom"
    echo "bias_ib2_ua = $&ib2nom"
    echo "bias_ib3_ua = $&ib3nom"
    echo "bias_ib4_ua = $&ib4nom"
    echo "bias_total_ua = $&totalnom"
    echo "bias_load_span_pct = $&span"

    * The total counts only while every output stays within 2 % of its target (10 uA, and 5 uA for carosc) at
    * every load. An output 4 % low, as after the first halving of the pg leg, must fail.
    let low = min(min(vecmin(ib1), vecmin(ib2)), min(vecmin(ib3), 2 * vecmin(ib4)))
    let high = max(max(vecmax(ib1), vecmax(ib2)), max(vecmax(ib3), 2 * vecmax(ib4)))
    if (low > 9.8) & (high < 10.2)
      echo "bias_budget_total_ua = $&totalnom"
    else
      echo "bias bench failed: an output outside its band, from $&low to $&high uA on the 10 uA scale"
    end
  else
    echo "bias bench failed: an output is dead"
  end
else
  echo "bias bench failed: sweep incomplete"
end
.endc

.end
