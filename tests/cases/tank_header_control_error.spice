* tt models with a control block that ngspice cannot evaluate, after which it still exits 0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.control
let unknown = nosuchvector + 1
.endc
