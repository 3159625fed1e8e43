* Typed out by scripts/levels.tcl; edit that script, then run it again.
.subckt bazot CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 
+ DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 
+ DOUT12 DOUT13 DOUT14 DOUT15 SLEEP RESET_N READY VPWR VSS
xcore CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 
+ DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 
+ DOUT13 DOUT14 DOUT15 SLEEP RESET_N READY tie_low tie_low tie_low tie_low tie_low tie_high tie_low 
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low 
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low 
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low 
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low 
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high tie_low 
+ VPWR VSS core
xtie VSS VSS VPWR VPWR tie_high tie_low sky130_fd_sc_hd__conb_1
.ends bazot
