capacitor arrays, capacitance of each weight from the common plate at 2.4 GHz

* signoff supplies the models and the cells, so the deck does not run alone
* every top plate is held at ground, as an on switch holds it, so each source carries its weight's current

VBcap6 cap6_b 0 dc 0 ac 1
Xcap6 cap6_b 0 cap6_t0 cap6_t1 cap6_t2 cap6_t3 cap6_t4 cap6_t5 cap_array6
VTcap60 cap6_t0 0 0
VTcap61 cap6_t1 0 0
VTcap62 cap6_t2 0 0
VTcap63 cap6_t3 0 0
VTcap64 cap6_t4 0 0
VTcap65 cap6_t5 0 0

VBcap3 cap3_b 0 dc 0 ac 1
Xcap3 cap3_b 0 cap3_t0 cap3_t1 cap3_t2 cap_array3
VTcap30 cap3_t0 0 0
VTcap31 cap3_t1 0 0
VTcap32 cap3_t2 0 0

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let w = 2*pi*2.4e9
let cap6_c0_ff = 1e15*abs(imag(i(vtcap60)))/w
let cap6_c1_ff = 1e15*abs(imag(i(vtcap61)))/w
let cap6_c2_ff = 1e15*abs(imag(i(vtcap62)))/w
let cap6_c3_ff = 1e15*abs(imag(i(vtcap63)))/w
let cap6_c4_ff = 1e15*abs(imag(i(vtcap64)))/w
let cap6_c5_ff = 1e15*abs(imag(i(vtcap65)))/w
let cap6_total_ff = cap6_c0_ff + cap6_c1_ff + cap6_c2_ff + cap6_c3_ff + cap6_c4_ff + cap6_c5_ff
let cap6_t0_share_pct = 100*abs(cap6_c0_ff*63/(1*cap6_total_ff) - 1)
let cap6_t1_share_pct = 100*abs(cap6_c1_ff*63/(2*cap6_total_ff) - 1)
let cap6_t2_share_pct = 100*abs(cap6_c2_ff*63/(4*cap6_total_ff) - 1)
let cap6_t3_share_pct = 100*abs(cap6_c3_ff*63/(8*cap6_total_ff) - 1)
let cap6_t4_share_pct = 100*abs(cap6_c4_ff*63/(16*cap6_total_ff) - 1)
let cap6_t5_share_pct = 100*abs(cap6_c5_ff*63/(32*cap6_total_ff) - 1)
echo "cap6_c0_ff = $&cap6_c0_ff"
echo "cap6_c1_ff = $&cap6_c1_ff"
echo "cap6_c2_ff = $&cap6_c2_ff"
echo "cap6_c3_ff = $&cap6_c3_ff"
echo "cap6_c4_ff = $&cap6_c4_ff"
echo "cap6_c5_ff = $&cap6_c5_ff"
echo "cap6_t0_share_pct = $&cap6_t0_share_pct"
echo "cap6_t1_share_pct = $&cap6_t1_share_pct"
echo "cap6_t2_share_pct = $&cap6_t2_share_pct"
echo "cap6_t3_share_pct = $&cap6_t3_share_pct"
echo "cap6_t4_share_pct = $&cap6_t4_share_pct"
echo "cap6_t5_share_pct = $&cap6_t5_share_pct"
let cap3_c0_ff = 1e15*abs(imag(i(vtcap30)))/w
let cap3_c1_ff = 1e15*abs(imag(i(vtcap31)))/w
let cap3_c2_ff = 1e15*abs(imag(i(vtcap32)))/w
let cap3_total_ff = cap3_c0_ff + cap3_c1_ff + cap3_c2_ff
let cap3_t0_share_pct = 100*abs(cap3_c0_ff*7/(1*cap3_total_ff) - 1)
let cap3_t1_share_pct = 100*abs(cap3_c1_ff*7/(2*cap3_total_ff) - 1)
let cap3_t2_share_pct = 100*abs(cap3_c2_ff*7/(4*cap3_total_ff) - 1)
echo "cap3_c0_ff = $&cap3_c0_ff"
echo "cap3_c1_ff = $&cap3_c1_ff"
echo "cap3_c2_ff = $&cap3_c2_ff"
echo "cap3_t0_share_pct = $&cap3_t0_share_pct"
echo "cap3_t1_share_pct = $&cap3_t1_share_pct"
echo "cap3_t2_share_pct = $&cap3_t2_share_pct"
.endc
.end
