* RC mismatch body with its own default for the run parameter
.param cload=40f
I1 0 out dc 1m ac 1
X1 out rcload

.control
op
echo "vout_dc = $&v(out)"
ac dec 40 1e6 1e11
wrdata ac.txt v(out)
.endc
