* polethrow bias, drivers and core

.subckt pt_switch ANT RF1 RF2 RF3 RF4 SER1 SER2 SER3 SER4 SH1 SH2 SH3 SH4 FAST IREF VDD VSS

* bias
XB IREF FAST FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS pt_bias

* series drivers
XDS1 SER1 GS1 FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS pt_driver_series
XDS2 SER2 GS2 FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS pt_driver_series
XDS3 SER3 GS3 FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS pt_driver_series
XDS4 SER4 GS4 FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS pt_driver_series

* shunt drivers
XDH1 SH1 GH1 VBNF VBPF VDD VSS pt_driver_shunt
XDH2 SH2 GH2 VBNF VBPF VDD VSS pt_driver_shunt
XDH3 SH3 GH3 VBNF VBPF VDD VSS pt_driver_shunt
XDH4 SH4 GH4 VBNF VBPF VDD VSS pt_driver_shunt

* core
XC ANT RF1 RF2 RF3 RF4 GS1 GS2 GS3 GS4 GH1 GH2 GH3 GH4
+ BS1 BS2 BS3 BS4 BH1 BH2 BH3 BH4 VDD VSS pt_core

* well junctions of the core
XW BS1 BS2 BS3 BS4 BH1 BH2 BH3 BH4 VDD VSS pt_core_wells

* estimated wiring, drivers to arms and bias lines
CGS1 GS1 VSS 20f
CGS2 GS2 VSS 20f
CGS3 GS3 VSS 20f
CGS4 GS4 VSS 20f
CGH1 GH1 VSS 20f
CGH2 GH2 VSS 20f
CGH3 GH3 VSS 20f
CGH4 GH4 VSS 20f
CFP FASTP VSS 30f
CFB FASTB VSS 30f
CBN VBNG VSS 30f
CBP VBPG VSS 30f
CPR VPRE VSS 30f

.ends pt_switch
