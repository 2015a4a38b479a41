* class-C pair, 2 x 80 um at 0.13 um, 16 fingers a side, two dummies at each end

.subckt pair_classc DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMB DB GB S VSS sg13_lv_nmos w=80u l=0.13u ng=16
XD1 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD2 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD3 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD4 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends
