* stress measurement test stage
.subckt mdac1 inp vssa
XB1 inp n1 vssa bootsw
.ends mdac1
