* stress measurement test cells
.subckt pair a b c vdd vss
XMN d1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; a gates d1 to ground
XMP d1 b
+ c vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; not a FET
.ends pair

.subckt holder in1 in2 vdda vssa
XP1 in1 mid1 vdda vssa pair
XP2 in2 mid2 vdda vssa pair
.ends holder

.subckt garbled a b vss
XMN a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends garbled

.subckt broken a
XMN a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
