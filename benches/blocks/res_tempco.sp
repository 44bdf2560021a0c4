res_xhigh_po tempco at 0, 27 and 70 C

* ONE R_TH SEGMENT
Iforce 0 top dc 100n
Xres top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.7

.control
set temp = 0
op
let r_mohm = v(top) / 100n / 1e6
set r_0c = "$&r_mohm"

set temp = 27
op
let r_mohm = v(top) / 100n / 1e6
set r_27c = "$&r_mohm"

set temp = 70
op
let r_mohm = v(top) / 100n / 1e6
set r_70c = "$&r_mohm"

echo "r_0c_mohm = $r_0c"
echo "r_27c_mohm = $r_27c"
echo "r_70c_mohm = $r_70c"
.endc
.end
