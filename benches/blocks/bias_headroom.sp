bias headroom placeholder
V1 vdd 0 {vdd}
X1 ib ith itail icmp iref ilk vbc vdd 0 lif_bias
R2 ith 0 1meg
R3 itail 0 1meg
R4 icmp 0 1meg
R5 iref 0 1meg
R6 ilk 0 1meg
R7 vbc 0 1meg
.control
op
echo "x = 1"
.endc
.end
