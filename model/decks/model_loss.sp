* polethrow insertion loss of the arm model

.param supply={vdd}

* four series and four shunt arms, fast range
VFAST fast 0 1
NS1 core_ant core_rf1 s1 fast xs1 pt_series_arm
NS2 core_ant core_rf2 s2 fast xs2 pt_series_arm
NS3 core_ant core_rf3 s3 fast xs3 pt_series_arm
NS4 core_ant core_rf4 s4 fast xs4 pt_series_arm
NH1 core_rf1 0 h1 fast xh1 pt_shunt_arm
NH2 core_rf2 0 h2 fast xh2 pt_shunt_arm
NH3 core_rf3 0 h3 fast xh3 pt_shunt_arm
NH4 core_rf4 0 h4 fast xh4 pt_shunt_arm

* RF wires to the pins, from the including deck
XWIRES core_ant core_rf1 core_rf2 core_rf3 core_rf4 ant rf1 rf2 rf3 rf4 0 polethrow_rf_wires

* drives, throw 1 selected
VS1 s1 0 1
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VH1 h1 0 0
VH2 h2 0 1
VH3 h3 0 1
VH4 h4 0 1

* 50 ohm ports, ANT is port 1
VP1 ant 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf1 0 dc 0 ac 1 portnum 2 z0 50
VP3 rf2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rf3 0 dc 0 ac 1 portnum 4 z0 50
VP5 rf4 0 dc 0 ac 1 portnum 5 z0 50

.control
set num_threads=1
set level = 1
set output = model_loss.dat
.include throw_losses.inc
.endc
