code decoder, output levels at all 64 codes on three input rails, and output resistance

* signoff supplies the models, temperature, {vdd} and the cell, so the deck does not run alone
* each output carries 1 pF for its gate ramp, because at DC and 1 Hz only the output stage matters
* the ramp's own rppd is left out, because r3_cmc warns of vmax all through the operating point iterations
VDD vdd 0 {vdd}
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
xdut d0 d1 d2 d3 d4 d5 q0 q1 q2 u0 u1 u2 u3 u4 u5 u6 vdd 0 decoder

CQ0 q0 0 1p
CQ1 q1 0 1p
CQ2 q2 0 1p
CU0 u0 0 1p
CU1 u1 0 1p
CU2 u2 0 1p
CU3 u3 0 1p
CU4 u4 0 1p
CU5 u5 0 1p
CU6 u6 0 1p

* test currents, zero at the operating point
IQ0 0 q0 dc 0 ac 1
IQ1 0 q1 dc 0 ac 1
IQ2 0 q2 dc 0 ac 1
IU0 0 u0 dc 0 ac 1
IU1 0 u1 dc 0 ac 1
IU2 0 u2 dc 0 ac 1
IU3 0 u3 dc 0 ac 1
IU4 0 u4 dc 0 ac 1
IU5 0 u5 dc 0 ac 1
IU6 0 u6 dc 0 ac 1

.control
set num_threads=1

* every analysis opens a plot of its own, so the results are carried in variables
op
let level = v(vdd)
set supply = "$&level"
set low_max = "-$supply"
let level = 2*level
set high_min = "$&level"

* levels, with the inputs driven from the block's rail and from rails 10 % above and below it
foreach rail 1 1.1 0.9
  set code = 0
  while $code < 64
    foreach k 0 1 2 3 4 5
      let level = (floor($code/(2^$k)) % 2)*$rail*$supply
      alter vd$k dc = level
    end
    op

    * Qk follows bit k, and Uk is high exactly when the three MSBs are over k
    foreach k 0 1 2
      let out = v(q$k)
      let high = floor($code/(2^$k)) % 2
      if high
        if out < $high_min
          set high_min = "$&out"
        end
      else
        if out > $low_max
          set low_max = "$&out"
        end
      end
    end
    * a > in let redirects the output to a file, so the comparison is written gt
    foreach k 0 1 2 3 4 5 6
      let out = v(u$k)
      let high = floor($code/8) gt $k
      if high
        if out < $high_min
          set high_min = "$&out"
        end
      else
        if out > $low_max
          set low_max = "$&out"
        end
      end
    end

    let next = $code + 1
    set code = "$&next"
  end
end

* output resistance, every line low at code 0 and high at code 63
foreach state 0 1
  foreach k 0 1 2 3 4 5
    let level = $state*$supply
    alter vd$k dc = level
  end
  ac lin 1 1 1
  let rout_max = real(v(q0))
  let rout_min = rout_max
  foreach line q1 q2 u0 u1 u2 u3 u4 u5 u6
    let rout = real(v($line))
    if rout > rout_max
      let rout_max = rout
    end
    if rout < rout_min
      let rout_min = rout
    end
  end
  set rout_max$state = "$&rout_max"
  set rout_min$state = "$&rout_min"
end

let low_max_mv = 1000*$low_max
let high_min_pct = 100*$high_min/$supply
let rout_low_max_kohm = $rout_max0/1000
let rout_low_min_kohm = $rout_min0/1000
let rout_high_max_kohm = $rout_max1/1000
let rout_high_min_kohm = $rout_min1/1000
let spread_low = 200*($rout_max0 - $rout_min0)/($rout_max0 + $rout_min0)
let spread_high = 200*($rout_max1 - $rout_min1)/($rout_max1 + $rout_min1)
let rout_spread_pct = spread_low
if spread_high > spread_low
  let rout_spread_pct = spread_high
end
echo "low_max_mv = $&low_max_mv"
echo "high_min_pct = $&high_min_pct"
echo "rout_spread_pct = $&rout_spread_pct"
echo "rout_low_max_kohm = $&rout_low_max_kohm"
echo "rout_low_min_kohm = $&rout_low_min_kohm"
echo "rout_high_max_kohm = $&rout_high_max_kohm"
echo "rout_high_min_kohm = $&rout_high_min_kohm"
.endc
.end
