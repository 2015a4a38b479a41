switched array, gate level at which it reads half its range, against VDD/2

* signoff supplies the models, temperature, {vdd} and the cell, so the deck does not run alone
* every line sits at one DC level, as where a rising and a falling ramp cross, and the capacitance is read at 2.4 GHz
XH ph nh g g g g g g g g g g vdd 0 switched_array
VDD vdd 0 {vdd}
VPH ph 0 dc {vdd} ac 0.5
VNH nh 0 dc {vdd} ac -0.5
VG g 0 0

.control
set num_threads=1

* each analysis opens a plot, so results go to strings and the loop runs in the const plot
op
let level = v(vdd)
set supply = "$&level"
destroy all
setplot const

* ends of the range
ac lin 1 2.4e9 2.4e9
let reading = imag(-i(vph))
set c_low = "$&reading"
destroy all
setplot const
alter vg dc = $supply
ac lin 1 2.4e9 2.4e9
let reading = imag(-i(vph))
set c_high = "$&reading"
destroy all
setplot const

* bisection on the common gate level
let low = 0
let high = $supply
let iteration = 0
while iteration < 20
  let middle = (low + high)/2
  alter vg dc = $&middle
  ac lin 1 2.4e9 2.4e9
  let reading = (imag(-i(vph)) - $c_low)/($c_high - $c_low)
  set share = "$&reading"
  destroy all
  setplot const
  if $share > 0.5
    let high = middle
  else
    let low = middle
  end
  let iteration = iteration + 1
end

let half_offset_mv = 1000*((low + high)/2 - $supply/2)
print half_offset_mv
.endc
.end
