* PLACEHOLDER until the sensor is designed
.subckt quad_sensor ph0 ph90 ph180 ph270 en m0 m1 swap pa pb vdd vss
Rpa pa vss 1meg
Rpb pb vss 1meg
.ends quad_sensor
