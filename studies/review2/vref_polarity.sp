* detector level against V_REF: plan, V_REF-derived level, and fixed-offset set point
.param s=0.55 r=0.45 a0=0.2 vref0=0.7
.param v0='s*a0 + r*vref0'
.param k='v0/vref0'
.param gota=1e5
.param vnota=24e-9
* the thermal noise of rnoise at 27 C stands for 24 nV/rtHz at the OTA input
.param rnoise='vnota*vnota/(4*1.380649e-23*300.15)'

vref vref 0 dc 0.7 ac 1

* plan: replica level v0, set point r*V_REF
bfbp fbp 0 v = {v0} - {s}*v(ap)
rnp fbp fbnp {rnoise}
eotap ap 0 fbnp setp {gota}
esetp setp 0 vref 0 {r}

* cure: detector level k*V_REF, set point r*V_REF
bfbk fbk 0 v = {k}*v(vref) - {s}*v(ak)
rnk fbk fbnk {rnoise}
eotak ak 0 fbnk setk {gota}
esetk setk 0 vref 0 {r}

* set point falling with V_REF at slope r from a fixed level, which the block does not have
bfbo fbo 0 v = {v0} - {s}*v(ao)
rno fbo fbno {rnoise}
eotao ao 0 fbno seto {gota}
bseto seto 0 v = {v0} - {s*a0} + {r*vref0} - {r}*v(vref)

.options num_threads=1
.control
set num_threads=1
dc vref 0.6 0.8 0.1
let a_plan_600 = v(ap)[0]
let a_plan_700 = v(ap)[1]
let a_plan_800 = v(ap)[2]
let a_cure_600 = v(ak)[0]
let a_cure_700 = v(ak)[1]
let a_cure_800 = v(ak)[2]
let a_offset_600 = v(ao)[0]
let a_offset_700 = v(ao)[1]
let a_offset_800 = v(ao)[2]
print a_plan_600 a_plan_700 a_plan_800
print a_cure_600 a_cure_700 a_cure_800
print a_offset_600 a_offset_700 a_offset_800

op
let v0_level = v(fbp) + 0.55*v(ap)
let k_ratio = v0_level / 0.7
let vref_to_ota_cure = k_ratio - 0.45
let vn_fit_plan_nv = 60 * 0.45
let vn_fit_cure_nv = 60 * vref_to_ota_cure
print v0_level k_ratio vref_to_ota_cure vn_fit_plan_nv vn_fit_cure_nv

noise v(ap) vref lin 2 100k 101k
setplot noise1
let vn_ota_nv = 1e9*onoise_spectrum[0]*0.55
let vn_vref_plan_nv = 1e9*inoise_spectrum[0]
print vn_ota_nv vn_vref_plan_nv
noise v(ak) vref lin 2 100k 101k
setplot noise3
let vn_vref_cure_nv = 1e9*inoise_spectrum[0]
print vn_vref_cure_nv
noise v(ao) vref lin 2 100k 101k
setplot noise5
let vn_vref_offset_nv = 1e9*inoise_spectrum[0]
print vn_vref_offset_nv
.endc
.end
