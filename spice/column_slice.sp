* Walspar column slice

.subckt column_slice BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N SAE WDE Q Q_NEXT SHIFT DOUT
+ D_OWN D_PREVIOUS SHIFT_PREVIOUS VDD_ARRAY VDD_SENSE VDD_WRITE VSS

* cells, row 0 nearest the periphery
xcell0 BL BLB WL0 VDD_ARRAY VSS bitcell
xcell1 BL BLB WL1 VDD_ARRAY VSS bitcell
xcell2 BL BLB WL2 VDD_ARRAY VSS bitcell
xcell3 BL BLB WL3 VDD_ARRAY VSS bitcell
xcell4 BL BLB WL4 VDD_ARRAY VSS bitcell
xcell5 BL BLB WL5 VDD_ARRAY VSS bitcell
xcell6 BL BLB WL6 VDD_ARRAY VSS bitcell
xcell7 BL BLB WL7 VDD_ARRAY VSS bitcell

* periphery
xprecharge BL BLB PRE_N VDD_ARRAY precharge
xsense BL BLB SAE Q VDD_SENSE VSS sense_amplifier
xwrite WD WDE BL BLB VDD_WRITE VSS write_driver
xmux Q Q_NEXT SHIFT DOUT D_OWN D_PREVIOUS SHIFT_PREVIOUS WD VDD_WRITE VSS shift_mux

.ends column_slice
