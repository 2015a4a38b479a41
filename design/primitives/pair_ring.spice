* class-C pair inside a ptap guard ring on VSS

.subckt pair_ring DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMB DB GB S VSS sg13_lv_nmos w=80u l=0.13u ng=16
XD1 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD2 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD3 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD4 S VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends
