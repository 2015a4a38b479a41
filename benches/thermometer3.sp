thermometer decoder, output levels at every code of the three MSBs

* signoff supplies the models, temperature, {vdd} and the cell, so the deck does not run alone
* each output carries 1 pF, the gate ramp that it drives; at DC only the levels matter
VDD vdd 0 {vdd}
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
xdut d3 d4 d5 u0 u1 u2 u3 u4 u5 u6 vdd 0 thermometer3
C0 u0 0 1p
C1 u1 0 1p
C2 u2 0 1p
C3 u3 0 1p
C4 u4 0 1p
C5 u5 0 1p
C6 u6 0 1p

.control
set num_threads=1

* every op opens a plot of its own, so the worst levels are carried in variables
op
let level = v(vdd)
set supply = "$&level"
set low_max = "-$supply"
let level = 2*level
set high_min = "$&level"

* Uk must be high exactly when the code is over k
foreach b5 0 1
  foreach b4 0 1
    foreach b3 0 1
      let level = $b3*$supply
      alter vd3 dc = level
      let level = $b4*$supply
      alter vd4 dc = level
      let level = $b5*$supply
      alter vd5 dc = level
      op
      let code = 4*$b5 + 2*$b4 + $b3
      foreach k 0 1 2 3 4 5 6
        let out = v(u$k)
        if code > $k
          if out < $high_min
            set high_min = "$&out"
          end
        else
          if out > $low_max
            set low_max = "$&out"
          end
        end
      end
    end
  end
end

let thermo_low_max_mv = 1000*$low_max
let thermo_high_min_pct = 100*$high_min/$supply
echo "thermo_low_max_mv = $&thermo_low_max_mv"
echo "thermo_high_min_pct = $&thermo_high_min_pct"
.endc
.end
