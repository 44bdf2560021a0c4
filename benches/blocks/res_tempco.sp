res_xhigh_po tempco at 0, 27 and 70 C

* ONE R_TH SEGMENT
Iforce 0 top dc 100n
Xres top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7

.control
set temp = 0
op
let r_0c_kohm = v(top)/100n/1e3

set temp = 27
op
let r_27c_kohm = v(top)/100n/1e3

set temp = 70
op
let r_70c_kohm = v(top)/100n/1e3

* Each op makes a new plot; the 0 and 27 C values are read back from the plots before.
let r_0c_kohm = op1.r_0c_kohm
let r_27c_kohm = op2.r_27c_kohm
let dr_0c_ppm = 1e6*(r_0c_kohm/r_27c_kohm - 1)
let dr_70c_ppm = 1e6*(r_70c_kohm/r_27c_kohm - 1)
print r_0c_kohm r_27c_kohm r_70c_kohm dr_0c_ppm dr_70c_ppm
.endc
.end
