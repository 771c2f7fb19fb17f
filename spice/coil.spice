.subckt coil a b ct VSS
* HALVES
La a ma 1.5n
Ra ma ct 2.295
Lb b mb 1.5n
Rb mb ct 2.295

* SUBSTRATE
Csa a sa 40f
Rsa sa VSS 200
Csb b sb 40f
Rsb sb VSS 200
.ends coil
