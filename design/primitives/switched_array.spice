* differential switched array of the tank: three binary bits and seven unary units of 8 LSB a side
* each switch joins the bottom plates of its two sides, and its gate ramps through its own rppd and cap_cmim
* the bottom plates are biased to VB, which sits a replica switch's V_GS under VDD/2
* the dummy rings have both plates on VSS, and both LVS tools drop such capacitors, so they are not listed

.subckt switched_array P N D0 D1 D2 U0 U1 U2 U3 U4 U5 U6 VDD VSS

XCP0 P BP0 cap_cmim w=3.275u l=3.275u m=1
XCP1 P BP1 cap_cmim w=3.275u l=3.275u m=2
XCP2 P BP2 cap_cmim w=3.275u l=3.275u m=4
XCP3 P BP3 cap_cmim w=3.275u l=3.275u m=8
XCP4 P BP4 cap_cmim w=3.275u l=3.275u m=8
XCP5 P BP5 cap_cmim w=3.275u l=3.275u m=8
XCP6 P BP6 cap_cmim w=3.275u l=3.275u m=8
XCP7 P BP7 cap_cmim w=3.275u l=3.275u m=8
XCP8 P BP8 cap_cmim w=3.275u l=3.275u m=8
XCP9 P BP9 cap_cmim w=3.275u l=3.275u m=8

XCN0 N BN0 cap_cmim w=3.275u l=3.275u m=1
XCN1 N BN1 cap_cmim w=3.275u l=3.275u m=2
XCN2 N BN2 cap_cmim w=3.275u l=3.275u m=4
XCN3 N BN3 cap_cmim w=3.275u l=3.275u m=8
XCN4 N BN4 cap_cmim w=3.275u l=3.275u m=8
XCN5 N BN5 cap_cmim w=3.275u l=3.275u m=8
XCN6 N BN6 cap_cmim w=3.275u l=3.275u m=8
XCN7 N BN7 cap_cmim w=3.275u l=3.275u m=8
XCN8 N BN8 cap_cmim w=3.275u l=3.275u m=8
XCN9 N BN9 cap_cmim w=3.275u l=3.275u m=8

XS0 BP0 G0 BN0 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XS1 BP1 G1 BN1 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XS2 BP2 G2 BN2 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS3 BP3 G3 BN3 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS4 BP4 G4 BN4 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS5 BP5 G5 BN5 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS6 BP6 G6 BN6 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS7 BP7 G7 BN7 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS8 BP8 G8 BN8 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XS9 BP9 G9 BN9 VSS sg13_lv_nmos w=40u l=0.13u ng=8

XRP0 BP0 VB VSS rppd w=0.5u l=50u
XRN0 BN0 VB VSS rppd w=0.5u l=50u
XRP1 BP1 VB VSS rppd w=0.5u l=100u
XRN1 BN1 VB VSS rppd w=0.5u l=100u
XRP2 BP2 VB VSS rppd w=0.5u l=200u
XRN2 BN2 VB VSS rppd w=0.5u l=200u
XRP3 BP3 VB VSS rppd w=0.5u l=400u
XRN3 BN3 VB VSS rppd w=0.5u l=400u
XRP4 BP4 VB VSS rppd w=0.5u l=400u
XRN4 BN4 VB VSS rppd w=0.5u l=400u
XRP5 BP5 VB VSS rppd w=0.5u l=400u
XRN5 BN5 VB VSS rppd w=0.5u l=400u
XRP6 BP6 VB VSS rppd w=0.5u l=400u
XRN6 BN6 VB VSS rppd w=0.5u l=400u
XRP7 BP7 VB VSS rppd w=0.5u l=400u
XRN7 BN7 VB VSS rppd w=0.5u l=400u
XRP8 BP8 VB VSS rppd w=0.5u l=400u
XRN8 BN8 VB VSS rppd w=0.5u l=400u
XRP9 BP9 VB VSS rppd w=0.5u l=400u
XRN9 BN9 VB VSS rppd w=0.5u l=400u

XR0 D0 G0 VSS rppd w=0.5u l=400u
XCR0 G0 VSS cap_cmim w=24.81u l=24.81u
XR1 D1 G1 VSS rppd w=0.5u l=400u
XCR1 G1 VSS cap_cmim w=24.715u l=24.715u
XR2 D2 G2 VSS rppd w=0.5u l=400u
XCR2 G2 VSS cap_cmim w=24.515u l=24.515u
XR3 U0 G3 VSS rppd w=0.5u l=400u
XCR3 G3 VSS cap_cmim w=24.115u l=24.115u
XR4 U1 G4 VSS rppd w=0.5u l=400u
XCR4 G4 VSS cap_cmim w=24.115u l=24.115u
XR5 U2 G5 VSS rppd w=0.5u l=400u
XCR5 G5 VSS cap_cmim w=24.115u l=24.115u
XR6 U3 G6 VSS rppd w=0.5u l=400u
XCR6 G6 VSS cap_cmim w=24.115u l=24.115u
XR7 U4 G7 VSS rppd w=0.5u l=400u
XCR7 G7 VSS cap_cmim w=24.115u l=24.115u
XR8 U5 G8 VSS rppd w=0.5u l=400u
XCR8 G8 VSS cap_cmim w=24.115u l=24.115u
XR9 U6 G9 VSS rppd w=0.5u l=400u
XCR9 G9 VSS cap_cmim w=24.115u l=24.115u

* VDD/2 tap
XRT VDD TAP VSS rppd w=0.5u l=400u
XRB TAP VSS VSS rppd w=0.5u l=400u

* replica switch finger as follower, bulk at VSS like the switches
XF VDD TAP VB VSS sg13_lv_nmos w=5u l=0.13u ng=1

* sink and its mirror's diode, fed from VDD by its own rppd
XS VB BIAS VSS VSS sg13_lv_nmos w=25u l=1u ng=4
XD BIAS BIAS VSS VSS sg13_lv_nmos w=6.25u l=1u ng=1
XRR VDD BIAS VSS rppd w=0.5u l=230u

* decoupling of VB
XCB VB VSS cap_cmim w=20u l=20u
.ends
