* TRIM PINS
* Nominal codes (R1 16, R0 2) through 1 kOhm. The high pins follow the supply,
* so they stay legal during a supply ramp.
Rtrim14 vdd trim_r1_4 1k
Rtrim13 0 trim_r1_3 1k
Rtrim12 0 trim_r1_2 1k
Rtrim11 0 trim_r1_1 1k
Rtrim10 0 trim_r1_0 1k
Rtrim01 vdd trim_r0_1 1k
Rtrim00 0 trim_r0_0 1k
