RC step that ends and measures
vstep in 0 pulse(0 {vdd} 100p 10p 10p 1n 2n)
rseries in out 1k
cload out 0 100f

.tran 1p 1n

.control
run
meas tran delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
print delay
.endc
.end
