* polethrow behavioural view

* The including deck must load pt_arm.osdi with pre_osdi and include the corner's
* polethrow_model_params.sp ahead of this file. d_cosim loads pt_sequencer_cosim.vvp from the
* folder that ngspice runs in. The bridges, the arms' gate states and their admittances to
* ground all refer to node 0, so VSS must be the deck's ground.
.subckt polethrow_model ANT RF1 RF2 RF3 RF4 SEL0 SEL1 GENTLE CLK RST_N IREF VDD VSS
+ params: supply=1.8

* logic inputs
* One threshold at half the supply, where the input buffers of the routed sequencer switch,
* so a pin is never read as unknown.
AINPUT [CLK RST_N SEL1 SEL0 GENTLE] [logic_clk logic_rst_n logic_sel1 logic_sel0 logic_gentle]
+ input_bridge
.model input_bridge adc_bridge (in_low={supply/2} in_high={supply/2}
+ rise_delay=10p fall_delay=10p)

* sequencer RTL in Icarus
ASEQUENCER [logic_clk logic_rst_n logic_sel1 logic_sel0 logic_gentle]
+ [ser4 ser3 ser2 ser1 sh4 sh3 sh2 sh1 fast_on] sequencer
.model sequencer d_cosim (simulation="ivlng" sim_args=["pt_sequencer_cosim.vvp"] delay=100p)

* arm drives at the arms' logic levels of 0 and 1 V
ADRIVE [ser1 ser2 ser3 ser4 sh1 sh2 sh3 sh4 fast_on] [s1 s2 s3 s4 h1 h2 h3 h4 fast] drive_bridge
.model drive_bridge dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)

* series arms, ANT to each throw, as the corner's cards fit them
NS1 core_ant core_rf1 s1 fast xs1 pt_series_arm
NS2 core_ant core_rf2 s2 fast xs2 pt_series_arm
NS3 core_ant core_rf3 s3 fast xs3 pt_series_arm
NS4 core_ant core_rf4 s4 fast xs4 pt_series_arm

* shunt arms, each throw to VSS, as the corner's cards fit them
NH1 core_rf1 VSS h1 fast xh1 pt_shunt_arm
NH2 core_rf2 VSS h2 fast xh2 pt_shunt_arm
NH3 core_rf3 VSS h3 fast xh3 pt_shunt_arm
NH4 core_rf4 VSS h4 fast xh4 pt_shunt_arm

* RF wires, core to pins, as the macro's extraction gives them
XWIRES core_ant core_rf1 core_rf2 core_rf3 core_rf4 ANT RF1 RF2 RF3 RF4 VSS polethrow_rf_wires

* reference load, 10 uA at the reference diode's voltage at the corner
RIREF IREF VSS {polethrow_iref_volts / 10u}

* supply load, the power row at tt (80.5 uW at 1.8 V) less the 10 uA reference
RVDD VDD VSS {1.8 / (80.5u / 1.8 - 10u)}
.ends polethrow_model
