* two-pole loop of ideal elements behind the cmfb loop probe

* LOAD SIDE
* A capacitive load, like the gates of the controlled loads.
cload core 0 46f

* FIRST POLE
g1 first 0 core 0 1m
r1 first 0 100k
c1 first 0 15.9155p

* DRIVER
* A Norton driver into R2 and C2, like the diode-loaded amplifier output.
g2 0 amp first 0 1m
r2 amp 0 10k
c2 amp 0 46f

* LOOP PROBE
vdrive amp probe 0
vinject probe core dc 0 ac 1
iinject 0 probe dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
set voltage_plot = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 20 10k 10g
let drive_voltage = {$voltage_plot}.v(amp)
let load_voltage = {$voltage_plot}.v(core)
let drive_current = i(vdrive)
let load_current = i(vinject)
wrdata loop_twopole.txt drive_voltage load_voltage drive_current load_current
.endc
.end
