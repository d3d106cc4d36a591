rc low-pass written with wrdata for the measure tests
v1 a 0 dc 0 ac 1 sin(0 0.5 20meg 0 0 90)
r1 a b 1k
c1 b 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 100n 0 5p
linearize v(a) v(b)
wrdata rc_tran.txt v(a) v(b)
let capacitor_current_ua = (v(a) - v(b)) * 1000
wrdata rc_long_name.txt v(b) capacitor_current_ua

ac dec 5 1meg 1g
wrdata rc_ac.txt v(b) v(a) - v(b)

* the two files below are written wrongly on purpose
unset wr_vecnames
wrdata rc_no_names.txt v(b)
set wr_vecnames
unset wr_singlescale
wrdata rc_no_singlescale.txt v(a) v(b)
.endc
.end
