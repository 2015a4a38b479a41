phase shifter core, output phase against input at codes 0 and 63, tail current set for 0.8 Vpp

* signoff supplies the models, temperature, {vdd}, {fin}, {vin_pp} and the cell, so the deck does not run alone
* the ideal tail source stands in for the amplitude loop, which the core does not hold
.csparam frequency = {fin}
.csparam supply = {vdd}

X1 inp inn outp outn tail lines lines lines lines lines lines lines lines lines lines vdd 0 core
XPA outp outn drp drn vddpa vbpa 0 pa_driver
VDD vdd 0 {vdd}
VPA vddpa 0 1.2
VBPA vbpa 0 0.55
VIP inp 0 dc 0 sin(0 {vin_pp/4} {fin} 0 0 0)
VIN inn 0 dc 0 sin(0 {vin_pp/4} {fin} 0 0 180)
IT tail 0 dc 1.5m

* codes 0 and 63 set all ten lines alike, so one source drives them
VL lines 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let target = 0.8
let period = 1/frequency
let step = period/40
let trial = 40e-9
let trial_from = trial - 12*period
let lead = 100e-9
let stop = 300e-9

foreach code 0 63
  let level = supply*$code/63

  * three short runs set the tail current for the target amplitude, then the settled run writes its window
  let current = 1.5e-3
  let pass = 0
  while pass < 4
    * without reset the operating point starts from the last run's final state and can settle on a
    * point that is no solution (the tank 2 V off its centre tap) with only a warning
    reset
    alter vl dc = $&level
    alter it dc = $&current
    if pass < 3
      tran $&step $&trial $&trial_from $&step
    else
      tran $&step $&stop $&lead $&step
      wrdata phase_c{$code}.txt v(outp) v(outn) v(inp) v(inn)
    end

    * fundamental over the whole periods of the run's window
    linearize v(outp) v(outn)
    let count = length(time)
    let span = time[count-1] - time[0]
    let omega = 2*pi*frequency
    let wave = v(outp) - v(outn)
    let in_phase = wave*cos(omega*time)
    let quadrature = wave*sin(omega*time)
    let real_part = 2*(mean(in_phase)*count - (in_phase[0] + in_phase[count-1])/2)*step/span
    let imaginary_part = 2*(mean(quadrature)*count - (quadrature[0] + quadrature[count-1])/2)*step/span
    let reading = 2*sqrt(real_part^2 + imaginary_part^2)
    set reading = "$&reading"
    destroy all
    setplot const

    if pass < 3
      let current = current*target/$reading
      if current > 5e-3
        let current = 5e-3
      end
      if current < 0.2e-3
        let current = 0.2e-3
      end
    end
    let pass = pass + 1
  end

  let current_ma = 1e3*current
  echo "tail_c{$code}_ma = $&current_ma"
  echo "deck_amp_c{$code}_vpp = $reading"
end
.endc
.end
