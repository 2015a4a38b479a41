from pathlib import Path

head = '''* six-bit switched array, quasi-static capacitance during the 31 to 32 code step
* written by make_msb.py beside this deck; edit that script, not this file
.lib cornerMOSlv.lib mos_tt
.param clsb=20f

vprobe top 0 dc 0 ac 1
vsw sw 0 dc 0
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0
vg4 g4 0 dc 0
vg5 g5 0 dc 0

c0 top b0 {1*clsb}
c1 top b1 {2*clsb}
c2 top b2 {4*clsb}
c3 top b3 {8*clsb}
c4 top b4 {16*clsb}
c5 top b5 {32*clsb}
x0 b0 g0 sw 0 sg13_lv_nmos w=2u l=0.13u ng=1
x1 b1 g1 sw 0 sg13_lv_nmos w=4u l=0.13u ng=2
x2 b2 g2 sw 0 sg13_lv_nmos w=8u l=0.13u ng=4
x3 b3 g3 sw 0 sg13_lv_nmos w=16u l=0.13u ng=8
x4 b4 g4 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16
x5 b5 g5 sw 0 sg13_lv_nmos w=64u l=0.13u ng=32
rb0 b0 sw 1g
rb1 b1 sw 1g
rb2 b2 sw 1g
rb3 b3 sw 1g
rb4 b4 sw 1g
rb5 b5 sw 1g

'''

def measure(n):
    lines = ['let gate = (role eq 1)*gf + (role eq 2)*gr']
    for i in range(6):
        lines.append(f'let gate{i} = gate[{i}]')
    lines.append('alter vsw dc = $&vs')
    for i in range(6):
        lines.append(f'alter vg{i} dc = $&gate{i}')
    lines += ['ac lin 1 2.4e9 2.4e9',
              'let cval = -imag(i(vprobe))/(2*pi*2.4e9)',
              'let gval = real(-i(vprobe))',
              'set cvs = "$&cval"',
              'set gvs = "$&gval"',
              'destroy all',
              'setplot const',
              'let cnow = $cvs',
              'let gnow = $gvs']
    return ''.join(' '*n + l + '\n' for l in lines)

def report(prefix, names):
    out = ''
    for label, expr in names:
        out += f'    let {prefix}_{label} = {expr}\n'
    out += '    print ' + ' '.join(f'{prefix}_{label}' for label, _ in names) + '\n'
    return out

common = [('code_start', 'code_start'), ('code_end', 'code_end'), ('q_end', 'q_end'),
          ('peak', 'peak'), ('peak_ns', 'peak_ns'), ('least', 'least'),
          ('above_ns', 'above_ns'), ('below_ns', 'below_ns'), ('settle_ns', 'settle_ns'),
          ('g_start_ms', 'g_start_ms'), ('g_end_ms', 'g_end_ms'), ('gpeak_ms', 'gpeak_ms'),
          ('qleast', 'qleast')]

control = '''.options num_threads=1
.control
set num_threads=1
let vdd = 1.2
let tau_fall = 0.2e-6
let dt = 2e-9
let freq = 2.4e9
let gf = 0
let gr = 0
let vs = 0
let cnow = 0
let gnow = 0
let code0 = 0
let lsb = 1
let gmid = 0.6
let vth = 0
let midbias_vs = 0
let best_excess = 100
let best_vs = 0
let role = vector(6)

* cases: 0 the plan, 1 switch turn-on moved to VDD/2 by a source bias,
* 2 rising ramp slowed to meet the unbiased turn-on, 3 source bias swept for the least excursion,
* 4 source bias that puts the threshold at VDD/2, 5 case 1 on the step from 7 to 8
let case = 0
let sweep = 0
while case < 6
  let npoints = 1000
  let tau_rise = tau_fall
  let vs = 0
  let nominal_start = 31
  let nominal_end = 32
  let role = vector(6)*0 + 1
  let role[5] = 2
  if case = 3
    let npoints = 200
    let vs = 0.004*sweep
  end
  if case = 5
    let vs = midbias_vs
    let nominal_start = 7
    let nominal_end = 8
    let role[3] = 2
    let role[4] = 0
    let role[5] = 0
  end

  * half turn-on by bisection: case 1 on the source bias at a gate of VDD/2,
  * case 2 on the gate at zero bias, case 4 on the source bias for a threshold at VDD/2
  if case = 1
    let low = 0
    let high = 0.6
  end
  if case = 2
    let low = 0
    let high = 1.2
  end
  if case = 4
    let low = 0
    let high = 0.6
  end
  let searching = 0
  if case = 1
    let searching = 1
  end
  if case = 2
    let searching = 1
  end
  if case = 4
    let searching = 1
  end
  let iteration = 0
  while iteration < 24*searching
    if case = 1
      let vs = (low + high)/2
      let gmid = 0.6
    end
    if case = 2
      let gmid = (low + high)/2
    end
    if case = 4
      let vs = (low + high)/2
      let gf = 0.6
      let gr = 0.6
''' + measure(6) + '''      op
      let vthval = @n.x0.nsg13_lv_nmos[vth]
      set vths = "$&vthval"
      destroy all
      setplot const
      let vth = $vths
      if 0.6 - vs > vth
        let low = vs
      else
        let high = vs
      end
    end
    if case < 4
      let gf = 0
      let gr = 0
''' + measure(6) + '''      let code0 = cnow
      let gf = vdd
      let gr = vdd
''' + measure(6) + '''      let lsb = (cnow - code0)/63
      let gf = gmid
      let gr = gmid
''' + measure(6) + '''      let reading = (cnow - code0)/lsb
      if case = 1
        if reading > 31.5
          let low = vs
        else
          let high = vs
        end
      end
      if case = 2
        if reading > 31.5
          let high = gmid
        else
          let low = gmid
        end
      end
    end
    let iteration = iteration + 1
  end
  if case = 1
    let midbias_vs = vs
  end
  if case = 2
    let tau_rise = tau_fall*ln(vdd/gmid)/ln(vdd/(vdd - gmid))
  end

  * code 0 and code 63 set the scale, then the two codes of the step
  let role_step = role
  let role = vector(6)*0 + 1
  let gf = 0
  let gr = 0
''' + measure(2) + '''  let code0 = cnow
  let gf = vdd
''' + measure(2) + '''  let lsb = (cnow - code0)/63
  let role = role_step
  let gf = vdd
  let gr = 0
''' + measure(2) + '''  let code_start = (cnow - code0)/lsb
  let g_start_ms = gnow*1e3
  let gf = 0
  let gr = vdd
''' + measure(2) + '''  let code_end = (cnow - code0)/lsb
  let g_end_ms = gnow*1e3
  let q_end = cnow*2*pi*freq/gnow

  * quasi-static trace
  let times = vector(npoints)*dt
  let trace = vector(npoints)
  let gtrace = vector(npoints)
  let index = 0
  while index < npoints
    let t = times[index]
    let gf = vdd*exp(-t/tau_fall)
    let gr = vdd*(1 - exp(-t/tau_rise))
''' + measure(4) + '''    let trace[index] = (cnow - code0)/lsb
    let gtrace[index] = gnow
    let index = index + 1
  end

  let peak = vecmax(trace)
  let least = vecmin(trace)
  let excess = peak - code_end
  if code_start - least > excess
    let excess = code_start - least
  end
  let over = trace gt (nominal_end + 0.5)
  let under = trace lt (nominal_start - 0.5)
  let above_ns = mean(over)*length(over)*dt*1e9
  let below_ns = mean(under)*length(under)*dt*1e9
  let atpeak = trace eq peak
  let peak_ns = 1e9*mean(times*atpeak)/mean(atpeak)
  let settle = abs(trace - code_end) gt 0.05
  let last = 0
  let index = 0
  while index < npoints
    if settle[index] > 0
      let last = times[index]
    end
    let index = index + 1
  end
  let settle_ns = 1e9*last
  let gpeak_ms = vecmax(gtrace)*1e3
  let qtrace = (trace*lsb + code0)*2*pi*freq/gtrace
  let qleast = vecmin(qtrace)

  if case <> 3
    let index = 0
    while index < 150
      let tnow = 1e9*times[index]
      let cshow = trace[index]
      let gshow = 1e3*gtrace[index]
      echo "trace$&case $&tnow ns $&cshow LSB $&gshow mS"
      let index = index + 5
    end
  end
  if case = 0
    let plan_code0_ff = code0*1e15
    let plan_lsb_ff = lsb*1e15
    print plan_code0_ff plan_lsb_ff
''' + report('plan', common) + '''  end
  if case = 1
''' + report('midbias', [('vsw', 'vs')] + common) + '''  end
  if case = 2
''' + report('slowrise', [('half_on_v', 'gmid'), ('tau_rise_us', 'tau_rise*1e6')] + common) + '''  end
  if case = 4
''' + report('threshold', [('vsw', 'vs'), ('vth', 'vth')] + common) + '''  end
  if case = 5
''' + report('step7to8', [('vsw', 'vs')] + common) + '''  end
  if case = 3
    let sweep_vsw = vs
    let sweep_peak = peak
    let sweep_least = least
    print sweep_vsw sweep_peak sweep_least
    if excess < best_excess
      let best_excess = excess
      let best_vs = vs
      let best_peak = peak
      let best_least = least
      let best_above_ns = above_ns
      let best_below_ns = below_ns
    end
    let sweep = sweep + 1
    if sweep > 9
      let minimax_vsw = best_vs
      let minimax_peak = best_peak
      let minimax_least = best_least
      let minimax_above_ns = best_above_ns
      let minimax_below_ns = best_below_ns
      print minimax_vsw minimax_peak minimax_least minimax_above_ns minimax_below_ns
      let case = case + 1
    end
  else
    let case = case + 1
  end
end
.endc
.end
'''
(Path(__file__).parent / 'msb_step.sp').write_text(head + control)
