* column: sixteen cells on one bitline pair, with the column slice
.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B ISO_B SAE WEN D C0 C1 C2 C3 HALF Q QB VPWR VDDP VSS
xcell0 BL BLB WL0 VPWR VSS bitcell
xcell1 BL BLB WL1 VPWR VSS bitcell
xcell2 BL BLB WL2 VPWR VSS bitcell
xcell3 BL BLB WL3 VPWR VSS bitcell
xcell4 BL BLB WL4 VPWR VSS bitcell
xcell5 BL BLB WL5 VPWR VSS bitcell
xcell6 BL BLB WL6 VPWR VSS bitcell
xcell7 BL BLB WL7 VPWR VSS bitcell
xcell8 BL BLB WL8 VPWR VSS bitcell
xcell9 BL BLB WL9 VPWR VSS bitcell
xcell10 BL BLB WL10 VPWR VSS bitcell
xcell11 BL BLB WL11 VPWR VSS bitcell
xcell12 BL BLB WL12 VPWR VSS bitcell
xcell13 BL BLB WL13 VPWR VSS bitcell
xcell14 BL BLB WL14 VPWR VSS bitcell
xcell15 BL BLB WL15 VPWR VSS bitcell
xslice BL BLB PRE_B ISO_B SAE WEN D C0 C1 C2 C3 HALF Q QB VDDP VSS colslice
.ends column

* replica column: the replica cells with the wiring of a bitline over the array
.subckt replica_column RBL RWL PRE_B VDDP VSS
xreplica RBL RWL PRE_B VDDP VSS replica

* WIRE LOAD
* The drawn column carries its own bitline and RWL wiring. The control's detector and RWL driver sit at the
* column's foot, about 5 um of metal 2 away, estimated.
cwire_rbl RBL VSS {1e-15*cvpp_cor}
cwire_rwl RWL VSS {1e-15*cvpp_cor}
.ends replica_column
