# the kit's xschemrc takes its folders from PDK, which a shell may set to another kit
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# own symbols, and the hand netlists that they bring in
set here [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$here:[file dirname $here]/primitives
set top_is_subckt 1
