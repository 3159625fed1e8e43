* The cells of bench trimcurve
* bitcell
.subckt bitcell BL BLB WL VDD VSS
.ends
