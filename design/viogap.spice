* viogap top level

* OPEN TOP LEVEL
* The loop benches break the core loop between vcore_drive and vcore_div and the
* buffer loop between vref and vsense; viogap below joins both pairs.
.subckt viogap_open vdd vss vref vsense vcore_drive vcore_div range
+ trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0

* bias and start-up
Xbias vdd vss kick ib_loop ib_buf ib_trim viogap_bias
Xstartup vdd vss vcore_drive kick nodec viogap_startup

* core, loop and trim
Xcore vdd vss vcore_div core_c1 core_c2 core_r1_a core_r1_b core_r1_c core_r1_d core_r1_e
+ core_r1_f core_r1_g core_r0 core_r0_a core_r0_b viogap_core
Xloop vdd vss ib_loop vcore_drive nodec core_c1 core_c2 viogap_loop
Xtrim vdd vss ib_trim trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0
+ core_r1_a core_r1_b core_r1_c core_r1_d core_r1_e core_r1_f core_r1_g core_r0 core_r0_a core_r0_b viogap_trim

* buffer
Xbuffer vdd vss vcore_drive ib_buf range vref vsense viogap_buffer
.ends viogap_open

* TOP LEVEL
.subckt viogap vdd vss vref range
+ trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0
Xchip vdd vss vref vref vcore vcore range
+ trim_r1_4 trim_r1_3 trim_r1_2 trim_r1_1 trim_r1_0 trim_r0_1 trim_r0_0 viogap_open
.ends viogap
