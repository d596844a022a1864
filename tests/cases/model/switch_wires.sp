* model bench test case: the RF wires of pt_switch_sim, as layout/assembly.py writes them

.subckt pt_other ANT VSS
RWIRE_ANT CORE_ANT ANT 99
.ends pt_other

.subckt pt_switch_sim ANT RF1 RF2 RF3 RF4 SER1 SER2 SER3 SER4 SH1 SH2 SH3 SH4 FAST IREF VDD VSS

* RF wires, core to pins
RWIRE_ANT CORE_ANT ANT 0.163899
CWIRE_CORE_ANT CORE_ANT VSS 18.5484f
CWIRE_ANT ANT VSS 18.5484f
RWIRE_RF1 CORE_RF1 RF1 0.0799309
CWIRE_CORE_RF1 CORE_RF1 VSS 5.08241f
CWIRE_RF1 RF1 VSS 5.08241f
RWIRE_RF2 CORE_RF2 RF2 0.0799306
CWIRE_CORE_RF2 CORE_RF2 VSS 5.08245f
CWIRE_RF2 RF2 VSS 5.08245f
RWIRE_RF3 CORE_RF3 RF3 0.0799304
CWIRE_CORE_RF3 CORE_RF3 VSS 6.12196f
CWIRE_RF3 RF3 VSS 6.12196f
RWIRE_RF4 CORE_RF4 RF4 0.0799307
CWIRE_CORE_RF4 CORE_RF4 VSS 6.12196f
CWIRE_RF4 RF4 VSS 6.12196f
.ends pt_switch_sim
