* source into terminated line
vsupply supply 0 pwl(0 0 100p 1.8 2n 1.8)
rsource supply pad 50
rload pad 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata source_load.txt v(supply) v(pad) i(vsupply)
.endc
.end
