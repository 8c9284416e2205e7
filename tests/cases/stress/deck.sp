stress measurement test deck
vin inp 0 1.0
xmdac1 inp
+ 0 mdac1
.end
