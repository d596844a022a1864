* polethrow top

.subckt polethrow ANT RF1 RF2 RF3 RF4 SEL0 SEL1 GENTLE CLK RST_N IREF VDD VSS

* sequencer, kit standard cells
XQ CLK RST_N SEL0 SEL1 GENTLE SER1 SER2 SER3 SER4 SH1 SH2 SH3 SH4 FAST VDD VSS pt_sequencer

* bias, drivers and core
XS ANT RF1 RF2 RF3 RF4 SER1 SER2 SER3 SER4 SH1 SH2 SH3 SH4 FAST IREF VDD VSS pt_switch

* estimated wiring, sequencer to drivers
CSE1 SER1 VSS 10f
CSE2 SER2 VSS 10f
CSE3 SER3 VSS 10f
CSE4 SER4 VSS 10f
CSH1 SH1 VSS 10f
CSH2 SH2 VSS 10f
CSH3 SH3 VSS 10f
CSH4 SH4 VSS 10f
CFA FAST VSS 10f

.ends polethrow
