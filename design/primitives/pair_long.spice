* long-channel pair, 2 x 8 um at 1 um, 4 fingers a side, one dummy at each end

.subckt pair_long DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=8u l=1u ng=4
XMB DB GB S VSS sg13_lv_nmos w=8u l=1u ng=4
XD1 S VSS S VSS sg13_lv_nmos w=2u l=1u ng=1
XD2 S VSS S VSS sg13_lv_nmos w=2u l=1u ng=1
.ends
