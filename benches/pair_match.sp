pair proof cells, drain and gate capacitance of each side at 2.4 GHz

* signoff supplies the models, temperature, {vdd} and the cells, so the deck does not run alone
* each side is measured in its own copy, so one ac run gives all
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

XGCA da7 db7 ga7 gb7 s 0 pair_classc
VDA7 da7 0 {vdd}
VDB7 db7 0 {vdd}
VGA7 ga7 0 dc 0.5 ac 1
VGB7 gb7 g 0
XGCB da8 db8 ga8 gb8 s 0 pair_classc
VDA8 da8 0 {vdd}
VDB8 db8 0 {vdd}
VGA8 ga8 g 0
VGB8 gb8 0 dc 0.5 ac 1

XGRA da9 db9 ga9 gb9 s 0 pair_ring
VDA9 da9 0 {vdd}
VDB9 db9 0 {vdd}
VGA9 ga9 0 dc 0.5 ac 1
VGB9 gb9 g 0
XGRB da10 db10 ga10 gb10 s 0 pair_ring
VDA10 da10 0 {vdd}
VDB10 db10 0 {vdd}
VGA10 ga10 g 0
VGB10 gb10 0 dc 0.5 ac 1

XGLA da11 db11 ga11 gb11 s 0 pair_long
VDA11 da11 0 {vdd}
VDB11 db11 0 {vdd}
VGA11 ga11 0 dc 0.5 ac 1
VGB11 gb11 g 0
XGLB da12 db12 ga12 gb12 s 0 pair_long
VDA12 da12 0 {vdd}
VDB12 db12 0 {vdd}
VGA12 ga12 g 0
VGB12 gb12 0 dc 0.5 ac 1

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
let classc_cg_a_ff = 1e15*abs(imag(i(vga7)))/w
let classc_cg_b_ff = 1e15*abs(imag(i(vgb8)))/w
let classc_cg_match_pct = 200*abs(classc_cg_a_ff - classc_cg_b_ff)/(classc_cg_a_ff + classc_cg_b_ff)
echo "classc_cg_a_ff = $&classc_cg_a_ff"
echo "classc_cg_b_ff = $&classc_cg_b_ff"
echo "classc_cg_match_pct = $&classc_cg_match_pct"
let ring_cg_a_ff = 1e15*abs(imag(i(vga9)))/w
let ring_cg_b_ff = 1e15*abs(imag(i(vgb10)))/w
let ring_cg_match_pct = 200*abs(ring_cg_a_ff - ring_cg_b_ff)/(ring_cg_a_ff + ring_cg_b_ff)
echo "ring_cg_a_ff = $&ring_cg_a_ff"
echo "ring_cg_b_ff = $&ring_cg_b_ff"
echo "ring_cg_match_pct = $&ring_cg_match_pct"
let long_cg_a_ff = 1e15*abs(imag(i(vga11)))/w
let long_cg_b_ff = 1e15*abs(imag(i(vgb12)))/w
let long_cg_match_pct = 200*abs(long_cg_a_ff - long_cg_b_ff)/(long_cg_a_ff + long_cg_b_ff)
echo "long_cg_a_ff = $&long_cg_a_ff"
echo "long_cg_b_ff = $&long_cg_b_ff"
echo "long_cg_match_pct = $&long_cg_match_pct"
.endc
.end
