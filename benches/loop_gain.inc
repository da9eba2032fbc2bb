* LOOP GAIN BY VOLTAGE AND CURRENT INJECTION
* The deck breaks its loop with "Vbreak loop_load loop_drive dc 0 ac 1" and
* "Iinj 0 loop_drive dc 0 ac 0". Both injections together give the loop gain
* with the loading on either side of the break in place.
.control
set num_threads=1
ac dec 20 1 1g
set voltage_plot = $curplot
let v_drive = v(loop_drive)
let v_load = v(loop_load)
alter vbreak acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let t_voltage = -{$voltage_plot}.v_drive/{$voltage_plot}.v_load
let i_load = -i(vbreak)
let t_current = (1 - i_load)/i_load
let t_loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_re = real(t_loop)
let loop_im = imag(t_loop)
set wr_singlescale
wrdata loop.dat loop_re loop_im
.endc
