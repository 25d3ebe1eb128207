probe
VDD vdd 0 {vdd}
XN d g 0 0 sg13_hv_pmos w=10u l=0.5u
.control
op
echo "x = 1"
.endc
.end
