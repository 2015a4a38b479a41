* class-C pair into an LC tank, phase of V(OUTP,OUTN) against V(INP,INN)
.lib cornerMOSlv.lib mos_tt
.param fin=2.4e9 ldiff=7.5n q=8 vpeak=0.4 twopi=6.283185307179586
.param cdiff='1/((twopi*fin)**2*ldiff)'
.param rdiff='q*twopi*fin*ldiff'

vdd vdd 0 dc 1.2
vbias bias 0 dc 0.55
vinp inp 0 dc 0 sin(0 {vpeak} {fin} 0 0 0)
vinn inn 0 dc 0 sin(0 {vpeak} {fin} 0 0 180)
ccp inp gp 5p
ccn inn gn 5p
rgp gp bias 10k
rgn gn bias 10k

* INP drives the device whose drain is OUTN
x1 outn gp tail 0 sg13_lv_nmos w=80u l=0.13u ng=8
x2 outp gn tail 0 sg13_lv_nmos w=80u l=0.13u ng=8
itail tail 0 dc 1.5m
ctail tail 0 5p

* tank a side: half the differential L and R, twice the differential C
lp vdd outp {ldiff/2}
ln vdd outn {ldiff/2}
rp vdd outp {rdiff/2}
rn vdd outn {rdiff/2}
cp outp 0 {2*cdiff}
cn outn 0 {2*cdiff}

.options num_threads=1
.control
set num_threads=1
let fin = 2.4e9
let period = 1/fin
let cside0 = 2/((2*pi*fin)^2*7.5e-9)
let tstep = period/200
let best_amp = 0
let best_factor = 0

* tuning sweep, C a side as a factor of the ideal tank's, settled window 20 to 30 ns (24 periods)
foreach factor 0.80 0.85 0.90 0.93 0.94 0.945 0.95 0.955 0.96 0.97 1.00 1.10 1.25
  let cside = cside0*$factor
  alter cp = $&cside
  alter cn = $&cside
  tran $&tstep 30n 20n $&tstep
  linearize v(outp) v(outn) v(inp) v(inn)
  let last = length(time) - 2
  let tw = time[0,$&last] - time[0]
  let vout = v(outp)[0,$&last] - v(outn)[0,$&last]
  let vin = v(inp)[0,$&last] - v(inn)[0,$&last]
  let zout = mean(vout*cos(2*pi*fin*tw)) - j(mean(vout*sin(2*pi*fin*tw)))
  let zin = mean(vin*cos(2*pi*fin*tw)) - j(mean(vin*sin(2*pi*fin*tw)))
  let phase_deg = 180/pi*ph(zout/zin)
  let amp = 2*mag(zout)
  let ampin = 2*mag(zin)
  set phs = "$&phase_deg"
  set amps = "$&amp"
  set ampins = "$&ampin"
  destroy all
  setplot const
  echo "c factor $factor: out $amps V peak, in $ampins V peak, phase $phs deg"
  if $amps > best_amp
    let best_amp = $amps
    let best_factor = $factor
  end
end

* resonance by the greatest swing, then the same C times 0.8 and 1.25, then 0.2 V a side at resonance
let resonant_factor = best_factor
let k = 0
while k < 4
  let scale = 1
  if k = 3
    alter @vinp[sin] = [ 0 0.2 2.4e9 0 0 0 ]
    alter @vinn[sin] = [ 0 0.2 2.4e9 0 0 180 ]
  end
  if k = 1
    let scale = 0.8
  end
  if k = 2
    let scale = 1.25
  end
  let cside = cside0*resonant_factor*scale
  alter cp = $&cside
  alter cn = $&cside
  tran $&tstep 30n 10n $&tstep
  linearize v(outp) v(outn) v(inp) v(inn)
  let half = (length(time) - 1)/2
  let early_last = half - 1
  let late_last = length(time) - 2
  let tw = time - time[0]
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let wcos = cos(2*pi*fin*tw)
  let wsin = sin(2*pi*fin*tw)
  let zout = mean(vout[$&half,$&late_last]*wcos[$&half,$&late_last]) - j(mean(vout[$&half,$&late_last]*wsin[$&half,$&late_last]))
  let zin = mean(vin[$&half,$&late_last]*wcos[$&half,$&late_last]) - j(mean(vin[$&half,$&late_last]*wsin[$&half,$&late_last]))
  let zout_early = mean(vout[0,$&early_last]*wcos[0,$&early_last]) - j(mean(vout[0,$&early_last]*wsin[0,$&early_last]))
  let zin_early = mean(vin[0,$&early_last]*wcos[0,$&early_last]) - j(mean(vin[0,$&early_last]*wsin[0,$&early_last]))
  let phase_deg = 180/pi*ph(zout/zin)
  let drift_deg = phase_deg - 180/pi*ph(zout_early/zin_early)
  let amp = 2*mag(zout)
  set phs = "$&phase_deg"
  set drs = "$&drift_deg"
  set amps = "$&amp"
  destroy all
  setplot const
  if k = 0
    let resonance_c_side_pf = cside*1e12
    let resonance_phase_deg = $phs
    let resonance_drift_deg = $drs
    let resonance_out_peak = $amps
    print resonance_c_side_pf resonance_phase_deg resonance_drift_deg resonance_out_peak
  end
  if k = 1
    let c080_phase_deg = $phs
    let c080_drift_deg = $drs
    let c080_out_peak = $amps
    print c080_phase_deg c080_drift_deg c080_out_peak
  end
  if k = 2
    let c125_phase_deg = $phs
    let c125_drift_deg = $drs
    let c125_out_peak = $amps
    print c125_phase_deg c125_drift_deg c125_out_peak
  end
  if k = 3
    let drive200_phase_deg = $phs
    let drive200_drift_deg = $drs
    let drive200_out_peak = $amps
    print drive200_phase_deg drive200_drift_deg drive200_out_peak
  end
  let k = k + 1
end
.endc
.end
