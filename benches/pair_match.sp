pair proof cells, drain and gate capacitance of each side at 2.4 GHz

* sides measured in separate copies so one ac run gives both
VDD vdd 0 {vdd}
VG g 0 0.5
VS s 0 0

XCA da1 db1 ga1 gb1 s 0 pair_classc
VDA1 da1 0 dc {vdd} ac 1
VDB1 db1 0 {vdd}
VGA1 ga1 g 0
VGB1 gb1 g 0
XCB da2 db2 ga2 gb2 s 0 pair_classc
VDA2 da2 0 {vdd}
VDB2 db2 0 dc {vdd} ac 1
VGA2 ga2 g 0
VGB2 gb2 g 0

XRA da3 db3 ga3 gb3 s 0 pair_ring
VDA3 da3 0 dc {vdd} ac 1
VDB3 db3 0 {vdd}
VGA3 ga3 g 0
VGB3 gb3 g 0
XRB da4 db4 ga4 gb4 s 0 pair_ring
VDA4 da4 0 {vdd}
VDB4 db4 0 dc {vdd} ac 1
VGA4 ga4 g 0
VGB4 gb4 g 0

XLA da5 db5 ga5 gb5 s 0 pair_long
VDA5 da5 0 dc {vdd} ac 1
VDB5 db5 0 {vdd}
VGA5 ga5 g 0
VGB5 gb5 g 0
XLB da6 db6 ga6 gb6 s 0 pair_long
VDA6 da6 0 {vdd}
VDB6 db6 0 dc {vdd} ac 1
VGA6 ga6 g 0
VGB6 gb6 g 0

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let w = 2*pi*2.4e9
let classc_cd_a_ff = 1e15*abs(imag(i(vda1)))/w
let classc_cd_b_ff = 1e15*abs(imag(i(vdb2)))/w
let ring_cd_a_ff = 1e15*abs(imag(i(vda3)))/w
let ring_cd_b_ff = 1e15*abs(imag(i(vdb4)))/w
let long_cd_a_ff = 1e15*abs(imag(i(vda5)))/w
let long_cd_b_ff = 1e15*abs(imag(i(vdb6)))/w
let classc_cd_match_pct = 200*abs(classc_cd_a_ff - classc_cd_b_ff)/(classc_cd_a_ff + classc_cd_b_ff)
let ring_cd_match_pct = 200*abs(ring_cd_a_ff - ring_cd_b_ff)/(ring_cd_a_ff + ring_cd_b_ff)
let long_cd_match_pct = 200*abs(long_cd_a_ff - long_cd_b_ff)/(long_cd_a_ff + long_cd_b_ff)
echo "classc_cd_a_ff = $&classc_cd_a_ff"
echo "classc_cd_b_ff = $&classc_cd_b_ff"
echo "classc_cd_match_pct = $&classc_cd_match_pct"
echo "ring_cd_a_ff = $&ring_cd_a_ff"
echo "ring_cd_b_ff = $&ring_cd_b_ff"
echo "ring_cd_match_pct = $&ring_cd_match_pct"
echo "long_cd_a_ff = $&long_cd_a_ff"
echo "long_cd_b_ff = $&long_cd_b_ff"
echo "long_cd_match_pct = $&long_cd_match_pct"
.endc
.end
