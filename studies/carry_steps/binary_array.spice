* differential switched array of the tank for the carry-step study: six binary bits a side
* written by make_binary.py from pelac.sizing; edit that script, not this file
* the bottom plates are biased from VB, which sets every switch's half point at VDD/2, through rppd of
* 50 um a unit of weight with no upper limit, so that the bits' body capacitance stays in proportion
* every gate ramps through the unary schematic's rppd, and its cap_cmim makes up the gate node to the unary line's

.subckt binary_array P N D0 D1 D2 D3 D4 D5 VB VSS

XCP0 P BP0 cap_cmim w=3.235u l=3.235u m=1
XCP1 P BP1 cap_cmim w=3.235u l=3.235u m=2
XCP2 P BP2 cap_cmim w=3.235u l=3.235u m=4
XCP3 P BP3 cap_cmim w=3.235u l=3.235u m=8
XCP4 P BP4 cap_cmim w=3.235u l=3.235u m=16
XCP5 P BP5 cap_cmim w=3.235u l=3.235u m=32

XCN0 N BN0 cap_cmim w=3.235u l=3.235u m=1
XCN1 N BN1 cap_cmim w=3.235u l=3.235u m=2
XCN2 N BN2 cap_cmim w=3.235u l=3.235u m=4
XCN3 N BN3 cap_cmim w=3.235u l=3.235u m=8
XCN4 N BN4 cap_cmim w=3.235u l=3.235u m=16
XCN5 N BN5 cap_cmim w=3.235u l=3.235u m=32

XS0 BP0 G0 BN0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS1 BP1 G1 BN1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS2 BP2 G2 BN2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XS3 BP3 G3 BN3 VSS sg13_lv_nmos w=32u l=0.13u ng=8
XS4 BP4 G4 BN4 VSS sg13_lv_nmos w=64u l=0.13u ng=16
XS5 BP5 G5 BN5 VSS sg13_lv_nmos w=128u l=0.13u ng=32

XRP0 BP0 VB VSS rppd w=0.5u l=50u
XRN0 BN0 VB VSS rppd w=0.5u l=50u
XRP1 BP1 VB VSS rppd w=0.5u l=100u
XRN1 BN1 VB VSS rppd w=0.5u l=100u
XRP2 BP2 VB VSS rppd w=0.5u l=200u
XRN2 BN2 VB VSS rppd w=0.5u l=200u
XRP3 BP3 VB VSS rppd w=0.5u l=400u
XRN3 BN3 VB VSS rppd w=0.5u l=400u
XRP4 BP4 VB VSS rppd w=0.5u l=800u
XRN4 BN4 VB VSS rppd w=0.5u l=800u
XRP5 BP5 VB VSS rppd w=0.5u l=1600u
XRN5 BN5 VB VSS rppd w=0.5u l=1600u

XR0 D0 G0 VSS rppd w=0.5u l=400u
XCR0 G0 VSS cap_cmim w=24.83u l=24.83u
XR1 D1 G1 VSS rppd w=0.5u l=400u
XCR1 G1 VSS cap_cmim w=24.75u l=24.75u
XR2 D2 G2 VSS rppd w=0.5u l=400u
XCR2 G2 VSS cap_cmim w=24.595u l=24.595u
XR3 D3 G3 VSS rppd w=0.5u l=400u
XCR3 G3 VSS cap_cmim w=24.275u l=24.275u
XR4 D4 G4 VSS rppd w=0.5u l=400u
XCR4 G4 VSS cap_cmim w=23.63u l=23.63u
XR5 D5 G5 VSS rppd w=0.5u l=400u
XCR5 G5 VSS cap_cmim w=22.275u l=22.275u
.ends
