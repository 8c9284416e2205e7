* stress measurement test switch
.subckt bootsw in out vssa
XM1 out g in vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; switch
XM2 g g vssa vssa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 ; gate diode
.ends bootsw
